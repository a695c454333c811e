* mpro_stage: one stage of the four-stage CML multipath ring oscillator (mpro4)
* The summer and its pole (architecture, section 1): main pair (inp/inn, sources sm)
* and forward pair (fp/fn, sources sf) of nfet_01v8 sharing res_high_po_0p35 loads,
* and a differential cap_mim_m3_1 pole trim between outp and outn.
* Sizes are the hand sizing of "mpro_stage and mpro_tail: hand sizing and measured figures":
*   pairs    W = 14 um in 4 fingers of 3.5 um, L = 0.15 um, each of the four devices
*   loads    four res_high_po_0p35 units of l = 4.75 um in parallel per side (about 1.42 kOhm)
*   trim     one cap_mim_m3_1 of 2.35 um x 2.35 um between outp and outn
* Dummies and substrate taps of the layout are tied to vss and are not listed here.
* Not generated: the netlister of a later step will write it from design.toml.
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
* main pair: inp high pulls outn down, so outp follows inp
XM1 outn inp sm vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
XM2 outp inn sm vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
* forward pair
XM3 outn fp sf vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
XM4 outp fn sf vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=4
* loads: long units in parallel (the plan's section 5, step 1; design review DR11)
XRP0 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP1 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP2 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRP3 vdd outp vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN0 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN1 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN2 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
XRN3 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=4.75
* differential pole trim, (C_L - C_par)/2 (design review DR2)
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35 MF=1
.ends mpro_stage
