* bionic-biquad drift: f0 at a code carried over from a calibration run
* ==============================================================================
* drift.sp  Band-reject null at the code given as parameter code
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
save i(vam_br) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Code as the pins carry it
op
let code_pins = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_pins = code_pins + weight * (v(code$bit) gt v(vdd) / 2)
  let weight = 2 * weight
end
print code_pins

* Null of the band-reject output
ac dec 8000 1.2meg 3.2meg
let br_db = db(i(vam_br))
meas ac null_hz min_at br_db from=1.2meg to=3.2meg
let f0_mhz = null_hz / 1e6
print f0_mhz
.endc
.end
