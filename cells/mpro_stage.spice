* mpro_stage: one stage of the four-stage CML multipath ring oscillator (mpro4)
* Not generated yet: the netlister will write it from design.toml
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
* main pair (inp high pulls outn down, so outp follows inp)
XM1 outn inp sm vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
XM2 outp inn sm vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
* forward pair
XM3 outn fp sf vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
XM4 outp fn sf vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
* loads, four long units per side (about 1.42 kOhm)
XRP0 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP1 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP3 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN0 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN2 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN3 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
* differential pole trim, (C_L - C_par)/2
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35 MF=1
* The layout's dummies and substrate taps are tied to vss and are not listed here.
.ends mpro_stage
