* flat mpro4 without its p7 port
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6
Cw0 p0 vss 1f
Cw1 p1 vss 1f
Cw2 p2 vss 1f
Cw3 p3 vss 1f
Cw4 p4 vss 1f
Cw5 p5 vss 1f
Cw6 p6 vss 1f
.ends mpro4
