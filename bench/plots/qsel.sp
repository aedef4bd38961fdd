* bionic-biquad plots: band-pass Q at each qsel setting, code 21
* ==============================================================================
* qsel.sp  Band-pass Q for the four I_B1 ratios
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

* Q from the -3 dB width of the band-pass current, qsel = 00, 01, 10, 11
.control
save i(vam_bp) v(vdd)
op
let high = v(vdd)
set high = "$&high"
foreach bit1 0 1
  foreach bit0 0 1
    let level0 = $bit0 * $high
    let level1 = $bit1 * $high
    alter vqsel0 dc = $&level0
    alter vqsel1 dc = $&level1
    ac dec 1000 1meg 4meg
    let bp_db = db(i(vam_bp))
    meas ac peak max bp_db
    meas ac peak_hz max_at bp_db
    let edge = peak - 3.0103
    meas ac lower when bp_db=edge rise=1
    meas ac upper when bp_db=edge fall=1
    let q = peak_hz / (upper - lower)
    echo "q_qsel$bit1$bit0 = $&q"
  end
end
.endc
.end
