* mpro4 with a stage instance whose subckt is defined in another file
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
X0 p0 p4 sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
Cw0 p0 vss 1f
X1 vdd vss p0 p4 p7 p3 p1 p5 sm1 sf1 mpro_stage
.ends mpro4
