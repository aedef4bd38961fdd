* bionic-biquad en_drop: enable dropped during calibration and raised again
* ==============================================================================
* en_drop.sp  Calibration restarted by a drop of en
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/biquad_sar_cosim.spice
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Host pins
* ------------------------------------------------------------------------------
* en rises at 0.76 us, falls at 15.26 us during bit 3 and rises again at
* 17.26 us. Each rise comes 10 ns after a rising edge of clk_ref, the slowest
* phase for the synchroniser.
ven    en_drive  0  pwl(0 0 0.76u 0 0.761u {vdd} 15.26u {vdd} 15.261u 0 17.26u 0 17.261u {vdd})
ren    en_drive  en 100
vclk   clk_drive 0  pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
rclk   clk_drive clk_ref 100

* Coil at vag with a 10 mV step for the ring-down
vcoil  coil vag pwl(0 0 51u 0 51.001u 10m)
rcoil  coil in 1k

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
xsar vdd vss clk_ref en cmp code0 code1 code2 code3 code4 code5 cal done
+    biquad_sar_cosim

.control
save v(vdd) v(done) v(cal) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp)
tran 2n 57u

* Reset by the drop, calibration running again after the second rise
let cal_share = v(cal) / v(vdd)
let done_share = v(done) / v(vdd)
meas tran cal_dropped find cal_share at=17.2u
meas tran done_dropped find done_share at=17.2u
meas tran cal_again find cal_share at=19.5u
let restarted = (cal_dropped lt 0.5) * (done_dropped lt 0.5) * (cal_again gt 0.5)

* Time from the second rise to done
meas tran t_done when done_share=0.5 rise=1 td=17.26u
let restart_us = (t_done - 17.2605e-6) * 1e6

* Final code and done level, for the lock figure of the post step
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let share = v(code$bit) / v(vdd)
  meas tran level_$bit find share at=50u
  let code = code + weight * (level_$bit gt 0.5)
  let weight = 2 * weight
end
meas tran done_level find done_share at=50u
echo "code $&code" > calibration.txt
echo "done $&done_level" >> calibration.txt

print restarted restart_us code

set wr_singlescale
set wr_vecnames
wrdata ringdown.txt i(vam_bp)
.endc
.end
