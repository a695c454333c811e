* stacked_tail: the steering pair stacked under the stage pairs loses tail current
*
* What it shows: the second review's case 1 ("the degenerated steering pair
* can't spread tuning over 0..vdd, and the headroom line omits its drop"), at
* 1.62 V, ss, -40 C. It is the plan's first mpro_tail (architecture, section 1):
* 14 fixed units into sm, and 10 units steered between sm and sf by an nfet
* pair Sa (vctl) / Sb (vref) stacked on two unit tails with a 2 kOhm
* degeneration resistor between their sources. sm and sf are held at 0.40 V,
* the pairs' source level that the schematic ring reached at that point with
* ideal tails. Units: nfet_01v8 W = 2 um, L = 0.5 um, 25 uA each from a unit
* diode, so the intended total is 24 x 25 uA = 600 uA at every vctl.
* Not a signed-off cell: a review deck, with an ideal resistor.
*
* Prints: itot_v0_ua, itot_v09_ua, itot_v16_ua (total tail current at vctl =
* 0, 0.9 and 1.6 V), itot_loss_pct (its greatest shortfall from 600 uA), and
* alpha_v16 (the split at vctl = 1.6 V; 10/24 = 0.417 intended).
* Run: make review-stacked-tail (the model library and corner come from the Makefile).
.param vref=1.1
Vdd vdd 0 1.62
Ib vdd vt 25u
XD vt vt 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
Vsm sm 0 0.40
Vsf sf 0 0.40
Vctl vctl 0 0
Vref vref 0 {vref}
XF0 sm vt 0 0 sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=14
XTA ta vt 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
XTB tb vt 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=5
XSA sf vctl ta 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
XSB sm vref tb 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
Rd ta tb 2k
.temp -40
.control
set num_threads=1
dc Vctl 0 1.62 0.01
let itot = -(i(vsm) + i(vsf))
let alpha = -i(vsf) / itot
meas dc itot_v0 find itot at=0
meas dc itot_v09 find itot at=0.9
meas dc itot_v16 find itot at=1.6
meas dc alpha_v16 find alpha at=1.6
let itot_v0_ua = itot_v0 * 1e6
let itot_v09_ua = itot_v09 * 1e6
let itot_v16_ua = itot_v16 * 1e6
let itot_loss_pct = (600e-6 - vecmin(itot)) / 600e-6 * 100
print itot_v0_ua itot_v09_ua itot_v16_ua itot_loss_pct alpha_v16
.endc
.end
