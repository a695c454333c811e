* flat mpro4 cut off before its .ends
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cw0 p0 vss 1f
