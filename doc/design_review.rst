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
plan added findings 12 and 13, the review of the plan's second revision,
after the first cut failed at crossings of the range, added findings 14 to
19, and the review of its third revision, after the drawn core, added
findings 20 to 24. The table below gives each failing case, its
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
     - calibrate (rows function and f0_cal) at every corner. logic_bench
       (sar_bench) from starts whose right codes are 5, 58 and 31.
   * - 2
     - Slow corner, every sample. StrongARM kickback of about 20 mV lands on
       the detector node alone against a 64 mV signal, and a large latch pair
       slows that node to 7 ns. f0 ends about 4 % high.
     - serious
     - The detector is AC-coupled into the latch, and both latch inputs see
       equal impedance from a filtered vag tap, so the kick is common-mode.
       The nominal detector lag is nulled by a lead in the RC network.
     - calibrate (f0_cal) at every corner. The latch's differential kick at
       the five corners (make long-runs, doc/long_runs.rst section 4).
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
     - stability (vag buffer loop with its real load). A 20 mV vag step
       during calibration (make long-runs, section 5).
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
       calibration. en dropped during calibration on transistors at tt and
       hot_lowv (make long-runs, section 2).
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
       On commit db68199 (make crossings, extracted core) that crossing
       calibrates to code 9 with Q 3.95 and THD 0.67 %, and THD is at most
       0.96 % at 30 of the 32 crossings; at fs, 105 C with low R and C the
       DAC's Q-range switch starves I_B1 and THD reads 5.97 and 12.41 %
       (signoff/pending).
   * - 9
     - Calibration at -40 C and use at 105 C. R3's coefficient moves f0 by
       -3.7 % with the code held.
     - serious, no row
     - Point D5: OTA2's pair in weak inversion on a PTAT current scaled by
       n-diffusion over poly, and mirror drains held equal.
     - Drift rows of make long-runs (section 3): on commit db68199 seven of
       eight cases hold f0 within 2.31 % and Q within 3.60 to 3.97; ff,
       1.98 V, low R and C from 105 C reads 3.05 % at -40 C
       (signoff/pending).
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
     - q_cal row at every corner. The model bench reads the losses at Z and
       O from the block runs (gz1, gz2, go1, go2 in its parameter file).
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
       ended at code 4. Findings 14 and 16 cover the fix. On commit db68199
       (make crossings, extracted core) the codes span 7 to 55 over the 32
       crossings, f0 after calibration is within 2.13 % at all but fs,
       1.98 V, 105 C with low R and C (28.55 %, not locked, signoff/pending)
       and f0 rises at every code step checked.
   * - 13
     - Typical corner. The loop's excess delay tau_e adds a negative
       conductance at node a. Retuning I_B1 restores Q, but the band-reject
       residue at its null stays at Q w0 tau_e of the passband, about 16 dB at
       3 ns against the 20 dB row and far from the 40 dB stretch row.
     - serious
     - C2 returns to vag through 800 Ohm, a lead of about 6.4 ns that cancels
       the loop's delay inside the loop. A capacitance at x2 was rejected,
       because the X2 loop must then be slowed by as much as it leads.
     - function_notch row (transistors, typical). notch_depth stretch row
       (model_notch, 10 samples).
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
       and the lead is 400 Ohm on the core split into units, with Q from
       3.65 to 3.98 at the five corners on the extracted core (signoff run,
       commit db68199).
     - q_cal at five corners; q_mismatch (10 samples, the project's own
       row); function_notch.
   * - 16
     - cold_rclow. OTA2 near an inversion coefficient of 0.8 gives gm2 about
       I_B2^0.72, so the 3.5 to 1 DAC spans about 2.5 to 1 in gm2 against
       the 2.53 to 1 that 3 % margins need.
     - serious
     - Base leg of 19 units, so the DAC spans 4.3 to 1 in current, with a
       unit of 0.81 uA at tt. The margins are at least 5.8 % (hot_lowv,
       code 63) at the five corners on the extracted core (signoff run,
       commit db68199). At the 32 crossings two fall below 3 %: 1.5 % and
       0.7 % at ff and fs, 1.62 V, 105 C, high R and C (make crossings,
       signoff/pending).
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
   * - 20
     - tt, code 18. A model filled only from the DVCCTAs' block runs keeps
       typical R and C and none of the drawn core's wiring, so its f0 sits
       about 5 % from the extracted core's, and about 17 % at slow.
     - serious
     - The model bench takes R1 to R3 and the lead from the extracted core's
       resistor segments simulated at the corner, C1 and C2 from its MIM
       units at the corner, the wiring capacitance at a, b, c, x1, x2 and the
       lead from its extracted capacitors, and gm2 against code from the DAC
       and bias driving the DVCCTAs.
     - model_f0 at five corners (0.46 to 0.92 %, signoff run on
       commit db68199, model against the extracted top).
   * - 21
     - tt. Without the 400 Ohm lead and the node losses, the model's net
       loop delay is +3.5 ns, its Q 4.65 against 3.86 and its notch 15 dB
       against 35.8 dB.
     - serious
     - The lead, the losses at nodes a and b and one pole of excess phase
       per DVCCTA (from the block runs' phase at 2 MHz) are in the model. The
       model bench prints the model's depth beside the extracted top's at
       the same code.
     - model bench (model_q row of the project, depths side by side);
       notch_depth (model_notch).
   * - 22
     - Over-tuned start. gm1 = k gm2 ignores OTA1's degeneration, so the
       model's Q is 3.2 where the circuit holds 4.1, and a linear model gives
       no distortion.
     - serious
     - gm1 = r gm2 / (1 + r gm2 Rs) in the model, with r and Rs fitted to
       the block runs' gm1 and gm2 over the 64 codes. Each OTA output has a
       tanh limit whose range comes from the block runs at 0.3 V.
     - model bench at five corners; band-pass THD against amplitude on the
       model (make model-runs).
   * - 23
     - Centred start, code 31. The model's band-pass lags at f0 and the
       square's harmonics add 1/(8 Q^2), so the sampled sign flips about 3 %
       from w0 and a correct controller ends about 4 codes from the code of
       the equation.
     - serious
     - sar_bench finds the right code from its own fixed-code runs of the
       same sampled sign and requires the final code to equal it. The DAC
       law and the model's typical values are typed into the bench.
     - logic_bench; the fault sar_cmp_inverted.
   * - 24
     - A planted slip inside a DVCCTA drawn in both schematic and layout
       moves the model and the extracted top alike, so model_f0 does not
       move.
     - serious
     - The circuit fault is a slip in DVCCTA2's schematic only (the Z source
       units at half width), which the block runs read and the drawn core
       does not.
     - the fault dvccta2_z_copy_half (caught by spec:model_f0 with 8.9 to
       12.5 % at the five corners, signoff run on commit db68199).

2 Review of the drawn core
--------------------------

The drawn core was reviewed against the specification and the plan after it
met every transistor row at the five corners and the 16 crossings. The review
found four points that do not stand as the specification and the plan ask
(D1 to D4). Point D5 came later, from a calibrated code held across the
temperature range. They are listed in the following table with the fix and
the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The Y and X pairs of both DDAs, OTA1's pair and DVCCTA1's tail
       mirror were drawn side by side, and DVCCTA1's X and Z copies
       adjacent, because half a device fell under the 7 um model bin. The
       pending list named only R3.
     - moderate
     - Every pair, tail mirror and ratio mirror of both DVCCTAs is split
       into unit instances in the schematic and drawn in common centroid
       with dummies, the diode in the unit of its outputs (layout notes,
       section 3). What stays apart is listed under core_layout in
       signoff/pending.
     - LVS of biquad_core; core_notch; every row of signoff/biquad.toml on
       the extracted core, with lp_offset, f0_mismatch and q_mismatch under
       mismatch; offset with 200 samples (make long-runs).
   * - D2
     - biquad_bias and biquad_latch opened as rows of devices joined by
       labels, not as circuits.
     - minor
     - Both are redrawn as wired circuits with a size reason at each device.
       netgen matches each new netlist uniquely against the old one.
     - make netlist and every testbench that uses the two blocks.
   * - D3
     - cold_rclow, 10 mismatch samples of the calibrate testbench on commit
       9a5df60: Q from 4.08 to 4.91, six samples above 4.6.
     - serious
     - Larger DDA1 tails and OTA1 tail mirror, an OTA1 pair of W/L 92 and a
       400 Ohm lead at C2 (design notes 1.40).
     - q_mismatch (project row, 10 samples at tt and at cold_rclow).
   * - D4
     - The runs too long for CI (en dropped during calibration, temperature
       drift with the code held, the latch's kick, a vag step, mismatch at
       every corner) had no make target.
     - moderate
     - make long-runs writes doc/long_runs.rst, a generated record with the
       commit and command of every run, failures included.
     - make long-runs, outside CI.
   * - D5
     - tt, code 25 from -40 C held at 105 C: f0 3.91 % high.
     - serious
     - Weak-inversion OTA2 pair, n-diffusion over poly reference, matched
       mirror drains (design notes 1.43), a native cascode on the DAC's
       units and an 8.5 um detector lead (design notes 1.53).
     - Drift rows, make long-runs.
   * - D6
     - cold_rclow, mismatch: hold let go 1.49 us after en, during the
       start-up kick; two of 40 draws rang through bit 5.
     - serious
     - Nodes a and b let go 3.49 us after en (design notes 1.54).
     - release_* rows, make release-runs.
