.. ==============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed against the specification by reviewers who had no part
in it. They worked concrete cases by reading and arithmetic, without
simulation, and reported only faults they could show. A second reading of the
plan added findings 12 and 13, and the review of the plan's second revision,
after the first cut failed at crossings of the range, added findings 14 to
19. The table below gives each failing case, its
severity, the fix taken into the design (or the reason for none) and the
testbench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, trial code 32 against a true code near 25. An inverting
       cell between latch and controller reads the wrong sense, every bit is
       kept, the code ends at 63 and f0 is 27 % high.
     - serious
     - cmp = 1 means f0 above the clock at the controller's port, and a
       non-inverting kit buffer carries it. Model benches use the same sense.
     - calibrate (rows function and f0_cal) at every corner. The controller's
       bench from under- and over-tuned starts comes with the model.
   * - 2
     - Slow corner, every sample. StrongARM kickback of about 20 mV lands on
       the detector node alone against a 64 mV signal, and a large latch pair
       slows that node to 7 ns. f0 ends about 4 % high.
     - serious
     - The detector is AC-coupled into the latch, and both latch inputs see
       equal impedance from a filtered vag tap, so the kick is common-mode.
       The nominal detector lag is nulled by a lead in the RC network.
     - calibrate (f0_cal) at every corner. A latch bench that records the
       differential kick is a make target.
   * - 3
     - Typical corner, 10 mismatch samples. Offsets of DDA2, OTA1, the
       detector copy and the latch reach the latch at signal gain, so f0 errs
       by 4.3 to 6 %.
     - serious
     - AC coupling blocks every DC offset ahead of the latch. The latch pair
       is sized for 1.5 mV sigma.
     - f0_mismatch row (10 samples).
   * - 4
     - Calibration with C1 and C2 returned to vss. A move of vag enters the
       filter as an input with gain 12.6 at f0, and the RC network's return
       current moves vag enough to shift f0 by up to 2.3 %.
     - moderate
     - C1 and C2 return to vag, so vag is common to the whole filter. The vag
       buffer is stable with that load.
     - stability (vag buffer loop with its real load). A vag step run is a
       make target that comes later.
   * - 5
     - Clean enable with 3 us of bias settling and a 2 us wait. Bit 5 is
       decided on start-up ringing of 18 to 85 mV against a 20 mV signal, and
       f0 ends 4.8 % low.
     - serious
     - The controller waits 7 cycles. C1 and C2 return to vag, and nodes a
       and b are held at vag until the controller starts the calibration,
       because the bias and the DAC come up about 1 us after en and the X
       stages would otherwise charge C1 and C2 towards a rail.
     - startup row (node a settled), calibrate (cal_time, f0_cal).
   * - 6
     - vdd ramps with en already high. No rising edge of en arrives and the
       controller keeps its power-up code, 23 % low in f0 at code 0.
     - serious
     - en is level-sensitive and must stay low while vdd ramps. Reset is
       asserted at once and released through two flip-flops on clk_ref, and
       en low at any time resets.
     - logic_reset row (sar_reset, Icarus): no unknown output from power-up
       with en unknown, through reset, a run and en dropped during
       calibration. A run that drops en during calibration on transistors is
       a make target that comes later.
   * - 7
     - Fast corner. A 100 mVpp calibration square compresses OTA2's gm, so
       the small-signal f0 ends 2 to 2.8 % high (7 to 10 % at the cold
       crossing).
     - serious
     - A 40 mVpp square, node swings halved by R1 = R2 = 79.6 kOhm, and the
       detector copy at ratio 4 into 50 kOhm to keep 64 mV at the latch.
     - calibrate (f0_cal from a small-signal ring-down) at every corner.
   * - 8
     - Crossing of ss, 1.62 V and -40 C with low R and C. Node a swings
       75 mV into a pair whose 2 n UT is 48 mV, and band-pass THD reaches 3.6
       to 4.8 %.
     - serious
     - R1 = R2 doubled (w0 C R = 8), both OTAs at one current density near an
       inversion coefficient of 1, OTA1 a single pair.
     - thd row at every corner, cold_rclow included. The first cut was not
       closed by this fix: at ss, 1.62 V, -40 C with low R and C it
       calibrated to code 9 with Q 5.44 and THD 3.64 %. Finding 17 covers the
       fix, and the crossing table (make crossings) records the crossings.
       On the extracted core (make crossings, commit 83331fc) that crossing
       calibrates to code 12 with Q 4.41 and THD 1.16 %, and THD is at most
       1.16 % at all 16 crossings.
   * - 9
     - Calibration at -40 C and use at 105 C. R3's coefficient moves f0 by
       -3.7 % with the code held.
     - serious, no row
     - None in this release. The datasheet gives the drift and a rule to
       recalibrate after a 25 K change.
     - A run that calibrates at one extreme and measures at the other is a
       make target that comes later.
   * - 10
     - Fast corner. Mirrors sized for the offset budget put 7 to 10 ns of
       delay into the two-integrator loop, and Q reaches 4.7 to 5.0.
     - serious
     - Z copies and OTA output mirrors are degenerated by matched res_high_po,
       which keeps the loop's excess delay at 3 ns or less.
     - q_cal row at every corner.
   * - 11
     - Slow corner. 1.2 uS of loss at nodes a and b lowers Q by 8.7 %, to
       3.37.
     - moderate
     - Node losses of 0.4 uS or less at nodes a and b (cascoded outputs).
     - q_cal row at every corner. The model's port parasitics come later.
   * - 12
     - Crossings. The DAC range of 2.7 to 1 in current was counted as its
       range in gm, but near an inversion coefficient of 1 it gives only about
       2.06 to 1. A high-RC part enabled at 105 C ends at code 63 with f0
       2.7 to 4.5 % low, and a low-RC part at -40 C ends at code 0.
     - serious
     - The DAC base leg is 25 units (I_B2 = 0.75 uA (25 + code)), so it spans
       3.5 to 1 in current, and the OTA pairs run below an inversion
       coefficient of 1 (W/L 70 and 11.67), where gm follows current more
       closely.
     - tuning rows (margin_low_pct, margin_high_pct, monotonic) and
       calibrate at every corner. The first cut was not closed by this fix.
       At ff and ss, 1.62 V, 105 C with high R and C, f0 fell as the code
       rose above about 36, and calibration ended at code 55 with f0 31.4 %
       (ff) and 28.1 % (ss) low. At ff, 1.98 V, -40 C with low R and C it
       ended at code 4. Findings 14 and 16 cover the fix. On the extracted
       core (make crossings, commit 83331fc) the codes span 6 to 50 over the
       16 crossings, f0 after calibration is within 1.44 % and f0 rises at
       every code step checked.
   * - 13
     - Typical corner. The loop's excess delay tau_e adds a negative
       conductance at node a. Retuning I_B1 restores Q, but the band-reject
       residue at its null stays at Q w0 tau_e of the passband, about 16 dB at
       3 ns against the 20 dB row and far from the 40 dB stretch row.
     - serious
     - C2 returns to vag through 800 Ohm, a lead of about 6.4 ns that cancels
       the loop's delay inside the loop. A capacitance at x2 was rejected,
       because the X2 loop must then be slowed by as much as it leads.
     - function_notch row (transistors, typical). The notch_depth stretch row
       of the model comes with the model.
   * - 14
     - 1.62 V, 105 C, high R and C, every process. The stacks leave
       saturation as the current rises, f0 falls above code 36 and the
       calibration ends at code 55 with f0 31 % low while locked reads 1.
     - serious
     - Headroom set at hot_lowv from code 0 to 63: wider PMOS cascodes,
       halved PMOS degeneration, a higher PMOS cascode bias and a lower
       level at the fold diodes. The lock figure is 1 only where f0 lies
       within two DAC steps of 2.000 MHz.
     - tuning rows and calibrate (function, f0_cal) at hot_lowv; crossing
       table.
   * - 15
     - A lead made of a resistor and C2 scales with RC, so it shrinks at
       cold_rclow while the raw delay grows, and grows at hot_lowv. Q
       reaches 5.4 at one corner and about 3.4 at the other.
     - serious
     - Raw loop delay cut from about 6 ns to about 2.7 ns at tt (more
       standing current in OTA2's fold branches, short and lightly
       degenerated fold mirrors), so the fixed lead falls to 340 Ohm on the
       schematic. The drawn core and the slower X loops add about 0.8 ns,
       and the lead is 440 Ohm, with Q from 3.86 to 4.41 at the five corners
       on the extracted core.
     - q_cal at five corners; q_mismatch (10 samples, the project's own
       row); function_notch.
   * - 16
     - cold_rclow. OTA2 near an inversion coefficient of 0.8 gives gm2 about
       I_B2^0.72, so the 3.5 to 1 DAC spans about 2.5 to 1 in gm2 against
       the 2.53 to 1 that 3 % margins need.
     - serious
     - Base leg of 19 units with the unit raised to 0.9 uA, so the DAC spans
       4.3 to 1 in current. The margins are at least 9 % at every corner on
       the schematic and at least 4.0 % (slow, code 63) on the extracted
       core. At the 16 crossings on the extracted core the least is 3.8 %
       (ff, 1.62 V, -40 C, high R and C, code 63; make crossings, commit
       83331fc).
     - tuning rows at five corners.
   * - 17
     - cold_rclow. w0 C R1 = 5.9 and x = 0.54, so THD scales to 2.0 to
       2.2 % even at Q = 4.1.
     - serious
     - OTA1's pair at W/L 23 raises g1 Rs at low current, and its fold
       mirror carries twice the standing current with small devices, so
       its pole stays fast. THD at cold_rclow is 1.3 % on the schematic
       and 1.16 % on the extracted core.
     - thd at five corners; crossing table.
   * - 18
     - hot_lowv first set at ff, while ss needs more tail current for the
       same gm2 with higher thresholds.
     - serious
     - hot_lowv is ss, 1.62 V, 105 C, high R and C. ff at 1.62 V stays in
       the crossing table.
     - every row at hot_lowv.
   * - 19
     - en rising just after a clk_ref edge: the synchroniser releases reset
       1.0 us later and done rises at 29.0 us.
     - moderate
     - Budget of 29 us. The calibrate testbench raises en 10 ns after a
       rising edge of clk_ref.
     - cal_time at five corners (28.99 us on the extracted core).
