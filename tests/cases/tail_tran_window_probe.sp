* tail_tran_window_probe: control block put in place of the tail_tran deck's own for the ring case
* One run at vctl = 0: the ring's period over ten cycles from 10 ns, the ripple of stage 0's
* tail currents over the last 3 ns and the greatest distance of a fixed 1 ns centred mean
* (centres 15.5 .. 19.5 ns) from the mean of the last 3 ns, against the deck's bands.
.control
set num_threads=1
tran 5p 20n 0 5p uic
linearize
let itot = i(vam0) + i(vaf0)
let ifwd = i(vaf0)
meas tran tmax max itot from=17n to=20n
meas tran tmin min itot from=17n to=20n
meas tran fmax max ifwd from=17n to=20n
meas tran fmin min ifwd from=17n to=20n
let d0 = v(p0) - v(p4)
meas tran c1 when d0=0 rise=1 from=10n
meas tran c11 when d0=0 rise=11 from=10n
let ring_period_ns = (c11 - c1) / 10 * 1e9
let qt = integ(itot)
let qf = integ(ifwd)
let n = length(time)
let mt = (qt[200, n - 1] - qt[0, n - 201]) / 1e-9
let mf = (qf[200, n - 1] - qf[0, n - 201]) / 1e-9
let ft = (qt[n - 1] - qt[n - 601]) / 3e-9
let ff = (qf[n - 1] - qf[n - 601]) / 3e-9
let total_ripple_ua = (tmax - tmin) * 1e6
let forward_ripple_ua = (fmax - fmin) * 1e6
let total_fixed_dev_ua = vecmax(abs(mt[3000, n - 201] - ft)) * 1e6
let forward_fixed_dev_ua = vecmax(abs(mf[3000, n - 201] - ff)) * 1e6
let total_band_ua = 0.02 * abs(ft) * 1e6
let forward_band_ua = 0.02 * abs(ff) * 1e6
if forward_band_ua < 0.002 * abs(ft) * 1e6
  let forward_band_ua = 0.002 * abs(ft) * 1e6
end
print ring_period_ns total_ripple_ua forward_ripple_ua total_fixed_dev_ua forward_fixed_dev_ua total_band_ua forward_band_ua
.endc
