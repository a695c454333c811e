* flat mpro4 with 1 fF from p0 to each kind of neighbour
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
X0 p0 p4 sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
Cw0 p0 p4 1f
Cw1 p0 p1 1e-15
Cw2 p0 p2 0.001p
Cw3 p0 vss 0.000000000000001
Cw4 p0 p3 1ff
Cw5 p0 p0 1f
Cw6 p5 vdd 5e-16
Cw7 p6 sm0
+ 0.25f
Cw8 p7 xt0_ts 3e-16
.ends mpro4
