* mpro4 ring with p7 misspelt q7
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 q7
X0 vdd vss q7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
X1 vdd vss p0 p4 q7 p3 p1 p5 sm1 sf1 mpro_stage
X2 vdd vss p1 p5 p0 p4 p2 p6 sm2 sf2 mpro_stage
X3 vdd vss p2 p6 p1 p5 p3 q7 sm3 sf3 mpro_stage
.ends mpro4
