* bionic-biquad startup: bias, analog ground and filter after enable
* ==============================================================================
* startup.sp  Settling after en rises with vdd up
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixed_code.spice
vdone  done 0 0

* Enable at 1 us, through the host's 100 Ohm
ven    en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren    en_drive en 100

* Coil at vag
rcoil  vag in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
cw_cmp cmp vss 5f

.control
save v(vag) v(xtop.xcore.a) v(xtop.ib2)
tran 2n 8u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vag) v(xtop.xcore.a) v(xtop.ib2)
.endc
.end
