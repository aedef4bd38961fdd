* bionic-biquad sar_bench: latch decisions of the model at a fixed code
* ==============================================================================
* sar_bench_fixed.sp  Latch decisions of the model at a fixed code
* ==============================================================================
* scripts/sar_bench.tcl fills in $ROOT and writes start.spice into the run
* folder, with r3_start, gm2_21 and code.
.control
pre_osdi $ROOT/build/veriloga/biquad.osdi
.endc

.include start.spice
.include $ROOT/bench/sar_bench_filter.spice

* ------------------------------------------------------------------------------
* Fixed code, calibration on from the start
* ------------------------------------------------------------------------------
.param bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}

vcal   cal    0  {vdd}
vcode0 code0  0  {vdd * bit0}
vcode1 code1  0  {vdd * bit1}
vcode2 code2  0  {vdd * bit2}
vcode3 code3  0  {vdd * bit3}
vcode4 code4  0  {vdd * bit4}
vcode5 code5  0  {vdd * bit5}

.control
set num_threads=1
tran 5n 10.1u 0 5n

* Band-pass level against vag at the latch's edge of 9.7505 us
meas tran level find v(sign) at=9.7505u
let level_mv = level * 1e3
print level_mv

set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(cmp) v(code_value)
.endc
.end
