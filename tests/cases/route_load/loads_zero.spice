* flat mpro4 whose phase nets reach capacitors of no value
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cg0 p0 vss 0f
Cg1 p1 vss 0f
Cg2 p2 vss 0f
Cg3 p3 vss 0f
Cg4 p4 vss 0f
Cg5 p5 vss 0f
Cg6 p6 vss 0f
Cg7 p7 vss 0f
.ends mpro4
