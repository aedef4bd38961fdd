* bionic-biquad tuning: f0 at the ends of the DAC range and across its carries
* ==============================================================================
* tuning.sp  Tuning range and monotonic f0 at fixed codes
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixed_code.spice
vdone  done 0 {vdd}
ven    en 0 {vdd}

* Coil at vag
vcoil  coil vag dc 0 ac 1
rcoil  coil in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
cw_cmp cmp vss 5f

.control
save i(vam_br)
let codes = vector(8)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 31
let codes[4] = 32
let codes[5] = 47
let codes[6] = 48
let codes[7] = 63
let f0 = vector(8)
let supply = @vdd[dc]

* Null of the band-reject output at each code
let index = 0
while index lt 8
  let remainder = codes[index]
  foreach bit 0 1 2 3 4 5
    let level = remainder - 2 * floor(remainder / 2)
    let remainder = floor(remainder / 2)
    let drive = level * supply
    alter vcode$bit dc = $&drive
  end
  ac dec 2000 500k 8meg
  let br_db = db(i(vam_br))
  meas ac null_at min_at br_db from=500k to=8meg
  let f0[index] = null_at
  destroy
  let index = index + 1
end

* Margins and order
let f0_code0_mhz = f0[0] / 1e6
let f0_code63_mhz = f0[7] / 1e6
let margin_low_pct = 100 * (2e6 - f0[0]) / 2e6
let margin_high_pct = 100 * (f0[7] - 2e6) / 2e6
let monotonic = 1
let index = 1
while index lt 8
  if f0[index] le f0[index - 1]
    let monotonic = 0
  end
  let index = index + 1
end
let f0_code15_mhz = f0[1] / 1e6
let f0_code16_mhz = f0[2] / 1e6
let f0_code31_mhz = f0[3] / 1e6
let f0_code32_mhz = f0[4] / 1e6
let f0_code47_mhz = f0[5] / 1e6
let f0_code48_mhz = f0[6] / 1e6
print margin_low_pct margin_high_pct monotonic
print f0_code0_mhz f0_code15_mhz f0_code16_mhz f0_code31_mhz
print f0_code32_mhz f0_code47_mhz f0_code48_mhz f0_code63_mhz
.endc
.end
