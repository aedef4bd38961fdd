* bionic-biquad core notch: band-reject depth of the filter core at a fixed bias
* ==============================================================================
* core_notch.sp  Band-reject response of the core alone at code 24
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and analog ground
* ------------------------------------------------------------------------------
vdd    vdd     0    {vdd}
vss    vss     0    0
vmid   mid     0    {vdd/2}
vvag   vag_src 0    {vdd/2}
rvag   vag_src vag  300

* ------------------------------------------------------------------------------
* Bias currents at code 24, the code at which the extracted core calibrates at tt
* ------------------------------------------------------------------------------
* The top with the extracted core gave 34.8 and 9.09 uA into ib2 and ib1 and
* 5.28 uA into each DVCCTA bias at code 24, tt, 27 C, qsel = 01. The row is
* held at tt only, so the sources are fixed at those values.
ibias1 vdd  bias1  5.28u
rbias1 vdd  bias1  10meg
ibias2 vdd  bias2  5.28u
rbias2 vdd  bias2  10meg
iib1   vdd  ib1    9.09u
rib1   vdd  ib1    10meg
iib2   vdd  ib2    34.8u
rib2   vdd  ib2    10meg

* ------------------------------------------------------------------------------
* Input, hold released, calibration output into the latch's 50 kOhm
* ------------------------------------------------------------------------------
vsig   sig    vag  dc 0 ac 1
rsig   sig    fin  1k
vcal   cal    0    0
vdone  done   0    {vdd}
rocal  ocal   vag  50k

* ------------------------------------------------------------------------------
* Outputs into 5 kOhm to mid-supply
* ------------------------------------------------------------------------------
vam_bp   out_bp  load_bp  0
vam_lp   out_lp  load_lp  0
vam_br   out_br  load_br  0
xload_bp load_bp mid vss sky130_fd_pr__res_high_po_0p35 l=4.06
xload_lp load_lp mid vss sky130_fd_pr__res_high_po_0p35 l=4.06
xload_br load_br mid vss sky130_fd_pr__res_high_po_0p35 l=4.06

* Each X sense is tied to its X pin at the core's edge, as in the top.
xcore vdd vss vag bias1 bias2 ib1 ib2 fin out_bp out_lp out_br ocal
+     x1 x1 x2 x2 cal done biquad_core

.control
save i(vam_br) i(vam_bp)
ac dec 400 100k 10meg
let br_db = db(i(vam_br))
let bp_db = db(i(vam_bp))
meas ac passband find br_db at=100k
meas ac null min br_db from=1meg to=4meg
meas ac null_hz min_at br_db from=1meg to=4meg
meas ac peak_hz max_at bp_db from=1meg to=4meg
let depth_db = passband - null
let null_mhz = null_hz / 1e6
let f0_mhz = peak_hz / 1e6
print depth_db null_mhz f0_mhz
.endc
.end
