* bionic-biquad offset: low-pass output current with the input at vag
* ==============================================================================
* offset.sp  Low-pass output offset at a fixed code
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixed_code.spice
vdone  done 0 {vdd}
ven    en 0 {vdd}

* Coil at vag
rcoil  vag in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
cw_cmp cmp vss 5f

.control
save i(vam_lp)
tran 10n 8u
meas tran lp_current avg i(vam_lp) from=6u to=8u
let lp_offset_ua = lp_current * 1e6
print lp_offset_ua
.endc
.end
