* bionic-biquad stability: both X loops and the analog ground buffer
* ==============================================================================
* stability.sp  Loop gain of every feedback amplifier
* ==============================================================================
* The blocks are wired as in the top level, but each sense input is fed from
* its output through 1 H and driven through 1 F, so the operating point is the
* closed loop's and each loop is opened at AC with its real load. The margin
* is read at the last unity crossing, because the filter's own resonance
* shows in the X loops below 5 MHz.
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixed_code.spice
vdone  done 0 {vdd}
ven    en 0 {vdd}
rcoil  vag in 1k

* ------------------------------------------------------------------------------
* The analog IP with its three senses broken
* ------------------------------------------------------------------------------
xbias  vdd vss iref en ib_dac ib_dva1 ib_dva2 ib_vag ib_lat biquad_bias
xvag   vdd vss en ib_vag vag vag_sense                     biquad_vag
xdac   vdd vss ib_dac code0 code1 code2 code3 code4 code5
+      qsel0 qsel1 en ib1 ib2                              biquad_dac
xcore  vdd vss vag ib_dva1 ib_dva2 ib1 ib2 fin
+      out_bp out_lp out_br ocal x1 xs1 x2 xs2 cal done   biquad_core
xmux   vdd vss in clk_ref cal fin vag                      biquad_mux
xlatch vdd vss vag ib_lat ocal clk_ref cal cmp             biquad_latch
cw_cmp cmp vss 5f

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
lvag   vag vag_sense 1
cvag   vag_sense drive_vag 1
vvag   drive_vag 0 dc 0 ac 0
lx1    x1 xs1 1
cx1    xs1 drive_x1 1
vx1    drive_x1 0 dc 0 ac 0
lx2    x2 xs2 1
cx2    xs2 drive_x2 1
vx2    drive_x2 0 dc 0 ac 0

.control
* alter takes effect only once the circuit is set up
op

* Analog ground buffer
alter @vvag[acmag] = 1
ac dec 50 1k 1g
let gain = -v(vag) / v(vag_sense)
let gain_db = db(gain)
let phase_deg = 180 / pi * ph(gain)
meas ac crossover when gain_db=0 fall=last
meas ac crossing_phase find phase_deg at=crossover
let margin = 180 + crossing_phase - 360 * (crossing_phase gt 0)
set margin_vag = "$&margin"

* X loop of DVCCTA1
alter @vvag[acmag] = 0
alter @vx1[acmag] = 1
ac dec 50 1k 1g
let gain = -v(x1) / v(xs1)
let gain_db = db(gain)
let phase_deg = 180 / pi * ph(gain)
meas ac crossover when gain_db=0 fall=last
meas ac crossing_phase find phase_deg at=crossover
let margin = 180 + crossing_phase - 360 * (crossing_phase gt 0)
set margin_x1 = "$&margin"

* X loop of DVCCTA2
alter @vx1[acmag] = 0
alter @vx2[acmag] = 1
ac dec 50 1k 1g
let gain = -v(x2) / v(xs2)
let gain_db = db(gain)
let phase_deg = 180 / pi * ph(gain)
meas ac crossover when gain_db=0 fall=last
meas ac crossing_phase find phase_deg at=crossover
let margin = 180 + crossing_phase - 360 * (crossing_phase gt 0)
set margin_x2 = "$&margin"

let pm_vag_deg = $margin_vag
let pm_x1_deg = $margin_x1
let pm_x2_deg = $margin_x2
let pm_deg = pm_vag_deg
if pm_x1_deg lt pm_deg
  let pm_deg = pm_x1_deg
end
if pm_x2_deg lt pm_deg
  let pm_deg = pm_x2_deg
end
print pm_deg pm_vag_deg pm_x1_deg pm_x2_deg
.endc
.end
