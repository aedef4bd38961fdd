* bionic-biquad plots: band-reject null at codes 0, 8, 16, ..., 56 and 63
* ==============================================================================
* f0_code.sp  f0 against code from the band-reject null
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
let codes = vector(9) * 8
let codes[8] = 63
let f0 = vector(9)
let supply = @vdd[dc]
echo "code f0_hz" > f0_code.txt

* Null at each code
* A coarse sweep finds the null to 1.2 %, and a linear sweep of 0.02 % steps
* over 4 % around it places it far inside one code step at a few hundred points.
let index = 0
while index lt 9
  let code = codes[index]
  let remainder = code
  foreach bit 0 1 2 3 4 5
    let level = remainder - 2 * floor(remainder / 2)
    let remainder = floor(remainder / 2)
    let drive = level * supply
    alter vcode$bit dc = $&drive
  end
  ac dec 200 500k 8meg
  let br_db = db(i(vam_br))
  meas ac coarse_at min_at br_db from=500k to=8meg
  let lower = coarse_at * 0.98
  let upper = coarse_at * 1.02
  set lower = "$&lower"
  set upper = "$&upper"
  destroy
  ac lin 201 $lower $upper
  let br_db = db(i(vam_br))
  meas ac null_at min_at br_db from=$lower to=$upper
  let f0[index] = null_at
  echo "$&code $&null_at" >> f0_code.txt
  destroy
  let index = index + 1
end

* Ends of the range
let f0_code0_mhz = f0[0] / 1e6
let f0_code63_mhz = f0[8] / 1e6
print f0_code0_mhz f0_code63_mhz
.endc
.end
