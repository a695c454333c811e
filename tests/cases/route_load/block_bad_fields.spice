* flat mpro4 with two values on one capacitor across a continuation line
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cw0 p0 vss 1f
Cw1 p1 vss
+ 2f 3f
.ends mpro4
