* mpro4 ring whose stage 3 lacks its sf net
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
X0 vdd vss p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
X1 vdd vss p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage
X2 vdd vss p1 p5 p0 p4 p2 p6 sm2 sf2 mpro_stage
X3 vdd vss p2 p6 p1 p5 p3 p7 sm3 mpro_stage
.ends mpro4
