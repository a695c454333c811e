* flat mpro4 with a capacitor value past the floating-point range
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cw0 p0 vss 1f
Cw1 p1 vss 1e999f
.ends mpro4
