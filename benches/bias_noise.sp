* bias_noise: output noise of mpro_bias at vref, the four tails as load, vctl at the ring4 lock point
.option rshunt=1e12
.param vctl_set=1.1
Vdd vdd 0 {vdd} ac 1
Vsup vsup 0 {vdd}
Ibias vdd ibias 20u
Vctl vctl 0 {vctl_set}
XB vdd 0 ibias vtail vref mpro_bias
* the grid point's ring4 lock vctl (node vlock; node lockok is 1 on a table point)
.include benches/ring4_lock.inc
Vsm sm 0 {vdd-1.26}
Vsf sf 0 {vdd-1.26}
*          vdd vss vtail vctl vref sm sf
XT0 vdd 0 vtail vctl vref sm sf mpro_tail
XT1 vdd 0 vtail vctl vref sm sf mpro_tail
XT2 vdd 0 vtail vctl vref sm sf mpro_tail
XT3 vdd 0 vtail vctl vref sm sf mpro_tail
.control
set num_threads=1
op
let vl = v(vlock)
let ok = v(lockok)
set s_vl = "$&vl"
if ok < 0.5
  echo "Error: bias_noise: benches/ring4_lock.inc has no lock point for this corner, temperature and supply"
else
  alterparam vctl_set = $s_vl
  reset
  noise v(vref) Vdd dec 20 1e3 1e9
  setplot noise1
  * 20 points a decade from 1 kHz put 1 MHz at index 60
  let k = 60
  let fk = frequency[k]
  if abs(fk - 1e6) > 1
    echo "Error: bias_noise: point $&k is at $&fk Hz, not 1 MHz"
  else
    let vref_noise_nv = onoise_spectrum[k] * 1e9
    print vref_noise_nv
  end
end
.endc
