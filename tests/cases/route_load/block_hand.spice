* flat mpro4 with a p-n, a 45-degree and a 90-degree capacitor on p0
* p0 = 2 x 1 + 0.2929 x 2 + 1 x 4 = 6.5858 fF, p4 = 2 fF, p7 = 0.5858 fF, p2 = 4 fF
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cpn p0 p4 1f
C45 p7 p0 2f
C90 p0 p2 4f
.ends mpro4
