* stage_ac: open-loop gain and pole of mpro_stage with its tail split forced
*
* What it measures: the DC gain A_DC and the pole f0 of one stage, the two
* numbers of the paper's stage model H = A / (1 + j f/f0) (section II.2), at
* alpha = 0, 0.2 and a_hi = 12/26 (the tail split that mpro_tail reaches at
* vctl = vdd). The tail current I_T = 0.65 mA is forced by ideal currents:
* (1 - alpha) I_T into sm and alpha I_T into sf (architecture, section 7).
* Both input pairs get the same differential AC input (the summer's weights add
* to one), so the gain is the whole stage's. Each output is loaded as in the
* ring: 10 fF to vss, the main pair of one more stage and the forward pair of
* another (both mpro_stage, biased alike). The inputs sit at the stage's own
* output common mode (a behavioural source, bench only).
*
* Prints, for a in {a0, a20, ahi}: gain_<a> (V/V at 1 MHz), f0_<a>_ghz (the
* -3 dB frequency) and fmodel_<a>_ghz = x(a) f0 with x(a) = 1 + sqrt(2) a/(1-a),
* the ring frequency that the plan's section 3 closed form predicts.
.option rshunt=1e12
.param alpha=0 itail=0.7m
Vdd vdd 0 {vdd}
* the input common mode follows the stage's own output common mode
Ecm cm 0 vol='(v(outp)+v(outn))/2'
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
Vfp fp cm dc 0 ac 0.5
Vfn fn cm dc 0 ac -0.5
*         vdd vss inp inn fp fn outp outn sm sf
X0 vdd 0 inp inn fp fn outp outn sm0 sf0 mpro_stage
Im0 sm0 0 {(1-alpha)*itail}
If0 sf0 0 {alpha*itail}
* loads: the next stage's main pair and the one after's forward pair
XL1 vdd 0 outp outn cm cm l1p l1n sm1 sf1 mpro_stage
Im1 sm1 0 {(1-alpha)*itail}
If1 sf1 0 {alpha*itail}
XL2 vdd 0 cm cm outp outn l2p l2n sm2 sf2 mpro_stage
Im2 sm2 0 {(1-alpha)*itail}
If2 sf2 0 {alpha*itail}
Cp outp 0 10f
Cn outn 0 10f
.control
set num_threads=1
foreach a 0 0.2 0.5
  alterparam alpha = $a
  reset
  ac dec 40 1e6 100e9
  let g = abs(v(outp) - v(outn))
  meas ac gdc find g at=1e6
  let g3 = gdc / sqrt(2)
  meas ac f0 when g=$&g3 fall=1
  let f0g = f0 / 1e9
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
