* stage_ac: open-loop gain and pole of mpro_stage with its tail split forced
.option rshunt=1e12
.param alpha=0 itail=0.7m
Vdd vdd 0 {vdd}
* the input common mode follows the stage's own output common mode (bench only)
Ecm cm 0 vol='(v(outp)+v(outn))/2'
* Both pairs get the same differential input. The summer's weights add to one,
* so the gain is the whole stage's.
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
Vfp fp cm dc 0 ac 0.5
Vfn fn cm dc 0 ac -0.5
*         vdd vss inp inn fp fn outp outn sm sf
X0 vdd 0 inp inn fp fn outp outn sm0 sf0 mpro_stage
* ideal tail split
Im0 sm0 0 {(1-alpha)*itail}
If0 sf0 0 {alpha*itail}
* loads: the next stage's main pair and the one after's forward pair, biased alike
XL1 vdd 0 outp outn cm cm l1p l1n sm1 sf1 mpro_stage
Im1 sm1 0 {(1-alpha)*itail}
If1 sf1 0 {alpha*itail}
XL2 vdd 0 cm cm outp outn l2p l2n sm2 sf2 mpro_stage
Im2 sm2 0 {(1-alpha)*itail}
If2 sf2 0 {alpha*itail}
* the ring's phase load
Cp outp 0 10f
Cn outn 0 10f
* the drawn routes' load, c_route from the design file (cells/route_load.inc)
Crp outp 0 {c_route}
Crn outn 0 {c_route}
.control
set num_threads=1
* alpha = 0, 0.2 and a_hi
foreach a 0 0.2 0.5
  alterparam alpha = $a
  reset
  ac dec 40 1e6 100e9
  * gain at 1 MHz and the -3 dB frequency
  let g = abs(v(outp) - v(outn))
  meas ac gdc find g at=1e6
  let g3 = gdc / sqrt(2)
  meas ac f0 when g=$&g3 fall=1
  let f0g = f0 / 1e9
  * ring frequency of the closed form, x(alpha) f0
  let xm = 1 + sqrt(2) * $a / (1 - $a)
  let fm = xm * f0g
  set s_g = "$&gdc"
  set s_f = "$&f0g"
  set s_m = "$&fm"
  if $a = 0
    echo "gain_a0 = $s_g"
    echo "f0_a0_ghz = $s_f"
    echo "fmodel_a0_ghz = $s_m"
  end
  if $a = 0.2
    echo "gain_a20 = $s_g"
    echo "f0_a20_ghz = $s_f"
    echo "fmodel_a20_ghz = $s_m"
  end
  if $a > 0.3
    echo "gain_ahi = $s_g"
    echo "f0_ahi_ghz = $s_f"
    echo "fmodel_ahi_ghz = $s_m"
  end
end
.endc
