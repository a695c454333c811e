* flat mpro4, p0 at 103 fF and p4 at 97 fF, 3 % either side of the mean
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cg0 p0 vss 63f
Cg1 p1 vss 60f
Cg2 p2 vss 60f
Cg3 p3 vss 60f
Cg4 p4 vss 57f
Cg5 p5 vss 60f
Cg6 p6 vss 60f
Cg7 p7 vss 60f
Cpn0 p0 p4 20f
Cpn1 p1 p5 20f
Cpn2 p2 p6 20f
Cpn3 p3 p7 20f
.ends mpro4
