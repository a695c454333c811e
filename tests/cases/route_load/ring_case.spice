* mpro4 ring of four stages with their tails
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
X0 vdd vss p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
X1 vdd vss p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage
X2 vdd vss p1 p5 p0 p4 p2 p6 sm2 sf2 mpro_stage
X3 vdd vss p2 p6 p1 p5 p3 p7 sm3 sf3 mpro_stage
XT0 vdd vss vtail vctl vref sm0 sf0 mpro_tail
XT1 vdd vss vtail vctl vref sm1 sf1 mpro_tail
XT2 vdd vss vtail vctl vref sm2 sf2 mpro_tail
XT3 vdd vss vtail vctl vref sm3 sf3 mpro_tail
XB vdd vss ibias vtail vref mpro_bias
.ends mpro4
