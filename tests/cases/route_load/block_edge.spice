* flat mpro4 whose p6 carries 0.001 fF more than the leaf ring
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Cw0 p0 p7 1f
Cw1 p1 p0 1f
Cw2 p2 p1 1f
Cw3 p3 p2 1f
Cw4 p0 p4 1f
Cw5 p1 p5 1f
Cw6 p2 p6 1f
Cw7 p3 p7 1f
Cw8 p3 vss 1f
Cw9 p4 vss 1f
Cw10 p5 vss 1f
Cw11 p6 vss 1f
Cw12 sm0 sf0 1f
Cw13 sm1 sf1 1f
Cw14 sm2 sf2 1f
Cw15 sm3 sf3 1f
Cw16 p6 x0_a_internal 1.001f
Cw17 p7 x1_a_internal 1f
Cw18 p0 x2_a_internal 1f
Cw19 p1 x3_a_internal 1f
Cw20 p0 p4 0.5f
Cw21 p1 vss 2f
Cw22 p2 p3 1f
Cw23 p3 vdd 1.5f
Cw24 p5 p7 1f
Cw26 p7 vss 0.25f
Cw27 p5 vss 0.5f
.ends mpro4
