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
plan added findings 12 and 13. The table below gives each failing case, its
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
     - thd row at every corner. The crossing runs are a make target that
       comes later.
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
     - calibrate (function, f0_cal) at every corner: the calibrated code is
       52 at slow and 2 at fast, so the fast side has little margin. The
       crossing runs that would show the margin have not been run and are
       listed as open.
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
