* tail_dc: the tail split alpha(vctl) of mpro_tail, swept over 0 .. vdd, with vtail and vref from mpro_bias
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ibias vdd ibias 20u
XB vddb 0 ibias vtail vref mpro_bias
Vctl vctl 0 0
* sm and sf sit at vdd - 1.26 V. At 1.62 V that is 0.36 V, the mean level of sm in
* the extracted ring4 at 1.62 V, ss, -40 C, the lowest of the grid.
Vsm sm 0 {vdd-1.26}
Vsf sf 0 {vdd-1.26}
*         vdd vss vtail vctl vref sm sf
XT vdd 0 vtail vctl vref sm sf mpro_tail
.control
set num_threads=1
op
let vsup = v(vdd)
set s_vs = "$&vsup"
let vtail_v = v(vtail)
let vref_v = v(vref)
* vctl in 10 mV steps
dc Vctl 0 $s_vs 0.01
let ism = -i(vsm)
let isf = -i(vsf)
let itot = ism + isf
let alpha = isf / itot
let n = length(alpha)
let alpha_lo = alpha[0]
let alpha_hi = alpha[n - 1]
* monotonic within 1e-5 a step
let step = alpha[1, n - 1] - alpha[0, n - 2]
let mono = 1
if vecmin(step) < -1e-5
  let mono = 0
end
* The stage model holds the total current fixed and moves only alpha, so we check
* its spread over the sweep, in % of the mean.
let itot_ua = itot[0] * 1e6
let itot_var_pct = (vecmax(itot) - vecmin(itot)) / mean(itot) * 100
* vctl at 10 % and 90 % of the span
let a10 = alpha_lo + 0.1 * (alpha_hi - alpha_lo)
let a90 = alpha_lo + 0.9 * (alpha_hi - alpha_lo)
meas dc vctl_a10 when alpha=$&a10 rise=1
meas dc vctl_a90 when alpha=$&a90 rise=1
let vtail_v = op1.vtail_v
let vref_v = op1.vref_v
print alpha_lo alpha_hi mono itot_ua itot_var_pct vtail_v vref_v
.endc
