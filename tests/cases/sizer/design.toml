# test case: the two grid points and the wiring figure sizer_bench.py reads, with round figures
[figures]
c_wiring_ff = 16.0

[[point]]
corner = "tt"
temp = 27
vdd = 1.8
f0_a_lo_ghz = 1.0
f0_a_hi_ghz = 1.0
gain_a_lo = 4.0
gain_a_hi = 5.0
swing_mvpp = 1000.0

[[point]]
corner = "ss"
temp = 85
vdd = 1.62
f0_a_lo_ghz = 0.8
f0_a_hi_ghz = 0.8
gain_a_lo = 4.0
gain_a_hi = 5.0
swing_mvpp = 1000.0
