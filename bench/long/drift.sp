* bionic-biquad drift: f0 and Q at a code carried over from a calibration run
* ==============================================================================
* drift.sp  Band-pass peak and Q at the code given as parameter code
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Static pins
* ------------------------------------------------------------------------------
* The deck has no default for code, so a run without --at code=N stops.
vdone  done    0  {vdd}
ven    en      0  {vdd}
vcal   cal     0  0
vclk   clk_ref 0  0
vcode0 code0   0  {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vcode1 code1   0  {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vcode2 code2   0  {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vcode3 code3   0  {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vcode4 code4   0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 code5   0  {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* Coil at vag
vcoil  coil vag dc 0 ac 1
rcoil  coil in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
cw_cmp cmp vss 5f

.control
save i(vam_bp) i(vam_br) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Code as the pins carry it
op
let code_pins = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_pins = code_pins + weight * (v(code$bit) gt v(vdd) / 2)
  let weight = 2 * weight
end
print code_pins

* Pole as the band-pass peak, Q from its -3 dB width
* The grid is 0.019 % apart, so the peak is read to about 0.01 %.
ac dec 12000 1.2meg 3.3meg
let bp_db = db(i(vam_bp))
let br_db = db(i(vam_br))
meas ac peak max bp_db from=1.25meg to=3.25meg
meas ac peak_hz max_at bp_db from=1.25meg to=3.25meg
let edge = peak - 3.0103
meas ac lower when bp_db=edge rise=1
meas ac upper when bp_db=edge fall=1
meas ac null_hz min_at br_db from=1.25meg to=3.25meg
let f0_mhz = peak_hz / 1e6
let f0_error_pct = 100 * abs(peak_hz - 2e6) / 2e6
let q = peak_hz / (upper - lower)
let null_mhz = null_hz / 1e6
print f0_mhz f0_error_pct q null_mhz
.endc
.end
