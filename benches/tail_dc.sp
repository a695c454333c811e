* tail_dc: the tail split alpha(vctl) of mpro_tail, swept over 0 .. vdd
*
* What it measures: whether mpro_tail bounds alpha by construction (design
* review DR1): alpha = I(sf) / (I(sm) + I(sf)) at vctl = 0 (a_lo = 0) and at
* vctl = vdd (a_hi = 12/26), that it rises monotonically in between, and that
* the total tail current stays constant over the sweep (the stage model keeps
* the current fixed and moves only alpha: architecture, section 1).
* Conditions: vtail from a 25 uA bench current into one tail unit wired as a
* diode (nfet_01v8 W = 4 um, L = 1 um); vref = 1.2 V from a bench source; sm and
* sf held at vdd - 1.26 V: 0.36 V at 1.62 V is the mean level of sm in the
* extracted ring4 at 1.62 V, ss, -40 C, the lowest of the grid (0.54 V at 1.8 V,
* 0.72 V at 1.98 V); vctl from 0 to vdd in 10 mV steps.
*
* Prints: alpha_lo, alpha_hi, mono (1 when no step of the sweep lowers alpha by
* more than 1e-5, else 0), itot_ua (at vctl = 0), itot_var_pct (greatest less
* least total current over the sweep, in % of the mean), vctl_a10 and vctl_a90
* (vctl where alpha crosses 10 % and 90 % of its span).
.option rshunt=1e12
Vdd vdd 0 {vdd}
Ibias vdd vtail 25u
XDB vtail vtail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
Vref vref 0 1.1
Vctl vctl 0 0
Vsm sm 0 {vdd-1.26}
Vsf sf 0 {vdd-1.26}
*         vdd vss vtail vctl vref sm sf
XT vdd 0 vtail vctl vref sm sf mpro_tail
.control
set num_threads=1
op
let vsup = v(vdd)
set s_vs = "$&vsup"
dc Vctl 0 $s_vs 0.01
let ism = -i(vsm)
let isf = -i(vsf)
let itot = ism + isf
let alpha = isf / itot
let n = length(alpha)
let alpha_lo = alpha[0]
let alpha_hi = alpha[n - 1]
let step = alpha[1, n - 1] - alpha[0, n - 2]
let mono = 1
if vecmin(step) < -1e-5
  let mono = 0
end
let itot_ua = itot[0] * 1e6
let itot_var_pct = (vecmax(itot) - vecmin(itot)) / mean(itot) * 100
let a10 = alpha_lo + 0.1 * (alpha_hi - alpha_lo)
let a90 = alpha_lo + 0.9 * (alpha_hi - alpha_lo)
meas dc vctl_a10 when alpha=$&a10 rise=1
meas dc vctl_a90 when alpha=$&a90 rise=1
print alpha_lo alpha_hi mono itot_ua itot_var_pct
.endc
