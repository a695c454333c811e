* mpro4 that is not flat
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
C1 outp vss 1f
.ends mpro_stage
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
X0 vdd vss p7 p3 p6 p2 p0 p4 sm0 sf0 mpro_stage
Cw0 p0 vss 1f
.ends mpro4
