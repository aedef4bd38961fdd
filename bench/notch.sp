* bionic-biquad notch: band-reject depth at a fixed code
* ==============================================================================
* notch.sp  Band-reject response at a fixed code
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
ac dec 400 100k 10meg
let br_db = db(i(vam_br))
meas ac passband find br_db at=100k
meas ac null min br_db from=1meg to=4meg
meas ac null_hz min_at br_db from=1meg to=4meg
let depth_db = passband - null
let null_mhz = null_hz / 1e6
print depth_db null_mhz
.endc
.end
