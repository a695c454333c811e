* flat mpro4, p1 at 99 fF and p6 at 101 fF, the rest at 100 fF
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cg0 p0 vss 60f
Cg1 p1 vss 59f
Cg2 p2 vss 60f
Cg3 p3 vss 60f
Cg4 p4 vss 60f
Cg5 p5 vss 60f
Cg6 p6 vss 61f
Cg7 p7 vss 60f
Cpn0 p0 p4 20f
Cpn1 p1 p5 20f
Cpn2 p2 p6 20f
Cpn3 p3 p7 20f
.ends mpro4
