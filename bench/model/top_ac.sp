* bionic-biquad model: extracted top at the model's code
* ==============================================================================
* top_ac.sp  Band-reject and band-pass response of the top at one code
* ==============================================================================
* The model bench fills in the paths and the code bits.
.include @ROOT@/bench/fixture.spice
.include @ROOT@/netlist/biquad_top.spice

vcal   cal     0  0
vclk   clk_ref 0  0
vdone  done    0  {vdd}
ven    en      0  {vdd}
vcode0 code0   0  @CODE0@
vcode1 code1   0  @CODE1@
vcode2 code2   0  @CODE2@
vcode3 code3   0  @CODE3@
vcode4 code4   0  @CODE4@
vcode5 code5   0  @CODE5@

* Coil at vag
vcoil  coil vag dc 0 ac 1
rcoil  coil in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
cw_cmp cmp vss 5f

.control
set num_threads=1
save i(vam_br) i(vam_bp)
ac dec 1000 100k 10meg
let br_db = db(i(vam_br))
let bp_db = db(i(vam_bp))
meas ac passband find br_db at=100k
meas ac null min br_db from=1meg to=4meg
meas ac null_hz min_at br_db from=1meg to=4meg
meas ac peak max bp_db from=1meg to=4meg
meas ac peak_hz max_at bp_db from=1meg to=4meg
let edge = peak - 3.0103
meas ac lower when bp_db=edge rise=1
meas ac upper when bp_db=edge fall=1
let top_q = peak_hz / (upper - lower)
let top_depth_db = passband - null
let top_f0_mhz = null_hz / 1e6
print top_depth_db top_f0_mhz top_q
.endc
.end
