* bionic-biquad plots: band-pass, low-pass and band-reject responses at code 21
* ==============================================================================
* response.sp  Output currents per volt of input at code 21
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
save i(vam_bp) i(vam_lp) i(vam_br)
ac dec 400 100k 10meg
let bp_db = db(i(vam_bp))
let lp_db = db(i(vam_lp))
let br_db = db(i(vam_br))

* Figures for the plot key
meas ac null_hz min_at br_db from=1meg to=4meg
meas ac peak_hz max_at bp_db from=1meg to=4meg
let null_mhz = null_hz / 1e6
let peak_mhz = peak_hz / 1e6
print null_mhz peak_mhz

set wr_singlescale
set wr_vecnames
wrdata response.txt bp_db lp_db br_db
.endc
.end
