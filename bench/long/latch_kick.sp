* bionic-biquad kick: latch inputs through the last two bits of calibration
* ==============================================================================
* latch_kick.sp  Kick of the StrongARM latch on its own inputs
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* Coil at vag
rcoil  vag in 1k

.control
save v(clk_ref) v(xtop.xlatch.inp) v(xtop.xlatch.inn) v(xtop.xlatch.outp) v(xtop.xlatch.outn)
tran 2n 29.7u

* Bits 1 and 0 are decided from 21.75 to 29.75 us, close to the final code.
set wr_singlescale
set wr_vecnames
wrdata latch.txt v(clk_ref) v(xtop.xlatch.inp) v(xtop.xlatch.inn) v(xtop.xlatch.outp) v(xtop.xlatch.outn)
.endc
.end
