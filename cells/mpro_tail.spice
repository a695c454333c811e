* mpro_tail: the tail current I_T of one mpro_stage, in matched units
* (architecture, section 1; design review DR1 and DR10; the second review's case 1).
* Unit: nfet_01v8 W = 4 um, L = 1 um, mirrored from vtail (25 uA a unit with the
* bench's 25 uA diode of one unit). I_T = 26 units = 0.65 mA.
*   fixed into sm   14 units   (1 - a_hi) I_T, a_hi = 12/26 = 0.4615
*   fixed into sf    0 units   a_lo I_T, a_lo = 0
*   steered         12 units into sm (gate dm) and 12 units into sf (gate df),
*                   of which only one side conducts at each end of vctl
* The steering pair Sa (vctl) / Sb (vref), nfet_01v8 with a degeneration resistor
* between its two unit tails Ta and Tb, splits 2 units of current between two lvt
* PMOS mirrors (1:1) that feed the diodes dm (2 units) and df (2 units). The pair
* sits beside the stage, not under it: sm and sf see a single unit device each,
* which keeps the tail in saturation down to sm = 0.4 V (1.62 V, ss, -40 C).
* vctl = 0: Sa off, all steered current into sm, alpha = a_lo.
* vctl = vdd: Sb off, all steered current into sf, alpha = a_hi.
* Not generated: the netlister of a later step will write it from design.toml.
.subckt mpro_tail vdd vss vtail vctl vref sm sf
* fixed units into sm
XMF sm vtail vss vss sky130_fd_pr__nfet_01v8 W=56 L=1 nf=14
* steered units and their diodes
XUM sm dm vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=12
XUF sf df vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=12
XDM dm dm vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
XDF df df vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2
* steering pair with its unit tails and degeneration
XTA ta vtail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XTB tb vtail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XSA pf vctl ta vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2
XSB pm vref tb vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2
XRD ta tb vss sky130_fd_pr__res_high_po_0p35 l=3.0
* PMOS mirrors (lvt, for headroom at 1.62 V; L = 2 um keeps the mirror ratio within 2 %
* from 1.62 to 1.98 V)
XPF pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4
XPF2 df pf vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4
XPM pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4
XPM2 dm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=4
.ends mpro_tail
