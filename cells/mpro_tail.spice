* mpro_tail: tail current of one mpro_stage, 28 units of 25 uA, half of them steered by vctl
* a_lo = 0, a_hi = 14/28; sizes and the runs behind them: "mpro_stage and mpro_tail: hand sizing and measured figures", section 9
.subckt mpro_tail vdd vss vtail vctl vref sm sf
* fixed units into sm
XMF sm vtail vss vss sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=14
* steered units and their diodes (lvt, so the PMOS outputs keep their headroom at 1.62 V)
XUM sm dm vss vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5 nf=14
XUF sf df vss vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5 nf=14
XDM dm dm vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=6
XDF df df vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=6
* steering pair and its tail of six units
XTS ts vtail vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6
XSA pf vctl ts vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=2
XSB pm vref ts vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=2
* PMOS mirrors 1:1; L = 0.9 um trades their settling against the split's spread over supply
XPF pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.5 L=0.9 nf=2
XPF2 df pf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.5 L=0.9 nf=2
XPM pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.5 L=0.9 nf=2
XPM2 dm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.5 L=0.9 nf=2
.ends mpro_tail
