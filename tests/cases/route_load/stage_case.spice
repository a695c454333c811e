* mpro_stage with one capacitor of each kind
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
X0 outp outn sky130_fd_pr__cap_mim_m3_1 l=2.8 w=2.8
C1 outp inp 1f
C2 outp outn 1.0e-15
C3 inn vss 0.001p
C4 sm sf 1f
C5 fp
+ a_internal 1e-15
.ends mpro_stage
