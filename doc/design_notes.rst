.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

Design notes
============

1 Circuits
----------

Each note gives a failure met while designing, its cause and the fix now in
the design. Every figure comes from the schematic netlists at the named
corner. Notes 1.14 and 1.20 come from the calibrate testbench of
signoff/biquad.toml, and notes 1.31 to 1.33 and 1.43 to 1.50 from the
testbenches and runs that they name. The other figures come from block testbenches used while the
blocks were designed, which are not part of the project and are not run by
CI.

1.1 PMOS threshold
   The normal-VT PMOS (pfet_01v8) needs 1.1 to 1.4 V of gate drive at
   microamp currents at ss, 1.62 V, -40 C, which leaves no headroom under a
   degenerated diode. Every analog PMOS is pfet_01v8_lvt.

1.2 PMOS signal copies and offset
   pfet_01v8_lvt matches at about 10.9 mV um, so PMOS copies of the 18 uA
   pair current would have used most of the low-pass offset budget. The
   signal copies are NMOS, and the PMOS devices carry only standing currents
   and are sized large.

1.3 OTA2 gain lost at the fold
   OTA2 lost 19 % of its gm because the fold node moved across the output
   conductance of an uncascoded PMOS copy. Both OTAs are folded cascodes with
   fold points referenced to vdd. The same change removed a conflict between
   the pair's source, which follows vag, and an NMOS fold diode referenced to
   vss, for which no level fitted both ss at 1.62 V and ff at 1.98 V.

1.4 DAC range in gm
   Near an inversion coefficient of 1, gm grows only as about I^0.6, so the
   top code at the slow corner reached 1.99 MHz. The OTA pairs run at a lower
   inversion coefficient (W/L 70 and 11.67 at L = 1 um), and the DAC has a
   base leg of 25 units, so 2.000 MHz lies inside the range at every corner
   with 3.8 % margin at slow and 5.5 % at fast.
   OTA2's pair has since moved to weak inversion (note 1.43).

1.5 Degeneration drop at the top code
   Standing currents that scale with ibias pushed a 0.2 V degeneration drop to
   0.31 V at the slow corner's top code, and those devices left saturation.
   The design drop is 0.15 V and the PMOS density was halved.

1.6 OTA1 distortion
   OTA1's inner branch stood at 0.1 of the tail current against 0.05 of
   signal, and band-pass THD reached 3.5 % at tt and 9.6 % at slow. The
   standing share is 0.3 of the tail, and THD is 0.06 % at tt.

1.7 X2 loop margin
   The uncompensated X2 loop had 11 to 32 deg of margin near 100 MHz. A
   150 fF capacitor on the output of DDA2 compensates it.

1.8 Loop excess delay
   The two-integrator loop carries about 6 ns of excess delay, mostly in
   OTA2's fold mirror, which raises Q and fills the notch. A capacitor at x2
   cannot cancel it, because the X2 loop must then be slowed by as much as
   the capacitor leads. C2 returns to vag through 800 Ohm instead, a 6.4 ns
   lead that leaves -0.1, -0.6 and +1.2 ns net at tt, slow and fast.

1.9 Narrow cascode-bias device
   A 2 um wide cascode-bias device ran 20 % low at ss through the
   narrow-width threshold shift. The 4 um unit is kept.

1.10 Bias and DAC mirrors
   Mirrors built from unequal widths or one wide device were off by 19 to
   40 % through narrow-width effects and model bins, and a self-cascode top
   device of L = 0.5 um let the bias outputs drift 2.5 % over their range.
   Mirrors use identical unit devices, and self-cascode tops are L = 2 um.

1.11 Switches in the ib1 path
   Off-state leakage of low-VT select switches added 10 to 39 % to ib1 at
   105 C. The Q ratio legs of the DAC are selected at their gates, so no
   switch stands in the ib1 path. The ratios are set by width, because the
   low-VT threshold depends on length and length scaling left -2.3 % error at
   the slow corner.

1.12 DAC stack headroom
   A 4/4 um stack needed 1.17 V of gate drive at the slow corner, and the
   pass switches at the diode node stopped conducting (ratio error -2.8 %).
   The stack devices are 8 um wide.

1.13 vag buffer
   A gain resistor in the first stage cancelled the mirror's doubling and
   added parasitic capacitance. The first stage has a cascoded mirror load
   and a follower. The floating divider tap put the input pair's capacitance
   on a 225 kOhm node, with a pole at 3 to 5 MHz, so 0.3 pF of MIM goes from
   the tap to each rail. Level-shift spread over corners gave 11 to 33 mV of
   offset until a matching shift diode was placed in the diode branch. The tap
   is pulled to 0 V while en is low, because holding it at vdd gave 290 mV of
   overshoot at start-up.

1.14 Start-up of the filter
   In the first whole-circuit run the filter began calibration with node a
   and b far from vag. While the bias and the DAC came up (about 1 us after
   en), the X stages charged C1 and C2 towards a rail with the OTAs still
   off, and the detector saw 600 mV excursions that outlasted the first wait.
   Nodes a and b are now tied to vag through transmission gates while cal and
   done are both low, that is until the controller starts the calibration.

1.15 Latch kickback
   With a clocked tail and a 12/2 um input pair, the pair's channel charge
   moved the AC-coupled inputs by about 300 mV at each edge. The difference
   between the ical node (20 fF) and its replica (55 fF) turned about 40 mV of
   that into a differential error ahead of the decision, and every small
   decision came out wrong. The tail stays on through the calibration and only
   the outputs are precharged, so the pair already conducts at the edge, and a
   narrow, long pair (4/12 um) cuts the kick through the drain overlap.

1.16 Latch memory
   A NAND set-reset latch placed directly on the StrongARM outputs loaded
   them unequally with its stored state, and +2.4 mV was decided as low. Two
   equal inverters feed a NOR set-reset latch instead.

1.17 Latch offset
   A 3/8 um pair gave 1.79 mV sigma through narrow-width mismatch and the
   0.95 gain of the coupling. The 4/12 um pair gives 1.49 mV (30 samples, tt).

1.18 Latch tail bias
   The first latch tail was a long NMOS with its gate at cal, so its current
   moved from 1.7 to 3.7 uA over the corners and followed no reference. The
   tail is now a mirror of a 2 uA output of the bias block (ib_lat), switched
   by cal.

1.19 Mux on-resistance and edge spikes
   A 2 um input gate measured 8.1 kOhm at the slow corner, so it was widened to
   4 um (3.3 kOhm). A lead capacitor alone across the upper divider resistor
   would put about 0.7 V spikes on fin at every edge, so 1.6 pF from the
   divider tap to vss holds the overshoot near twice the step and returns the
   edge charge to vss rather than vag.

1.20 Detector phase
   With the lead capacitor set for the latch's own lag (83 fF), the first
   closed-loop runs ended 1.8 to 2.0 % high in f0 at all three corners. The
   band-pass current lags by about 10 deg at f0 through OTA1 and X1, and that
   lag was not nulled. The lead capacitor is 120 fF, and f0 after calibration
   is within 0.4 % at the three corners.

1.21 Escaped names from synthesis
   Yosys recoded the controller's state register and wrote an escaped name.
   The state register carries fsm_encoding = "none".

1.22 Reset in plain Verilog
   If en starts at 0 with no edge, the asynchronous reset never fires in a
   Verilog simulation and the outputs stay unknown until the first clock edge.
   The controller's testbench drives en from x to 0. In d_cosim the outputs
   start at 0.

1.23 Tuning range at hot_lowv
   At ss, 1.62 V, 105 C with high R and C, f0 peaked near code 36 and fell
   to 1.13 MHz at code 63 (tuning testbench). OTA2's fold diode, 4/0.5 um
   on 20 kOhm of degeneration, rose to 1.21 V at the top code and pushed the
   PMOS fold cascode into triode, so one fold branch carried 1 uA and OTA2's
   pair was unbalanced by 10 uA. The fold diodes are wider and shorter with
   less degeneration, and f0 rises at every code checked.

1.24 PMOS cascodes at the top code
   With the fold fixed, the PMOS cascodes of both DVCCTAs (X stages, fold,
   fix and output copies) still sat in triode at hot_lowv code 63, because
   they were narrow and the cascode bias generator put their gates 1.4 V
   below vdd. The cascodes are two to six times wider, every PMOS
   degeneration drop is halved and the bias resistor RB6 is 340 um. Node c
   then sits within 25 mV of vag at the top code (it was 126 mV above).

1.25 DAC span
   With a base leg of 25 units the margin of f0 at code 0 was 4.6 % at the
   fast corner and that at code 63 was 4.4 % at hot_lowv. The base leg is 19
   units and the PMOS diode 5 units, so I_B2 = 0.9 uA (19 + code), 4.3 to 1
   in current. The margins are at least 9 % at every corner (tuning
   testbench, schematic).

1.26 Loop delay
   OTA2's transconductance lagged 3.2 deg at 2 MHz (4.4 ns) at tt and 4.5
   deg at cold_rclow, read from the phase of its output current in an AC
   run at the calibrated code. The fold branches carried 0.1 of the tail
   current and the fold mirrors had degeneration of 10 to 20 kOhm on large
   gates. Each fold source now carries 0.85 of ibias, the mirrors are short
   (n1 4/0.5 um, fold diode 12/0.25 um) and the lead at C2 falls to 340 Ohm.
   Q after calibration lies between 3.89 and 4.31 at the five corners
   (calibrate testbench, schematic).

1.27 Lead resistor segments
   A single res_high_po_5p73 of 340 Ohm (L = 5.46 um) or 500 Ohm (8 um)
   showed a loop-gain bump above 0 dB near 300 MHz in the vag buffer's
   stability run at the fast corner, where 800 Ohm (12.8 um) and two
   parallel 10.9 um segments show a clean roll-off. The lead is two 680 Ohm
   segments in parallel.

1.28 OTA1 fold mirror and THD
   After the headroom changes, band-pass THD rose from 0.09 % to 1.3 % at tt
   and to 5 % at cold_rclow. OTA1's fold diode had been widened to 8/1 um for
   headroom and carried 0.5 of ibias1 (about 2.5 uA) against a signal of
   about 0.6 uA, so its pole moved with the signal. The fix branch and the
   output copies now carry 1.0 of ibias1, and the fold diode and its copies
   are 4/0.5 um. THD is 0.26 % at tt and 1.3 % at cold_rclow.

1.29 OTA1 pair length
   With OTA1's pair at L = 1 um, Q at cold_rclow code 8 was 4.6 in an AC run.
   The pair at 11.67/0.5 um raises g1 Rs at low current and gives 4.3 after
   calibration.

1.30 Low-pass offset after the mirror change
   The short, lightly degenerated fold mirror of OTA2 (12/0.25 um on 4 um of
   res_high_po) raised the low-pass offset sigma to 0.57 uA (30 samples,
   tt). Its degeneration resistors are 12 um, which gives 0.43 uA while
   keeping the mirror pole above 200 MHz.

1.31 X loop margins at hot ff with high R and C
   At ff, 105 C with high R and C the X loops kept only 44.2 to 45.9 deg
   (stability testbench at ff_1v62_105_rchigh and ff_1v98_105_rchigh,
   schematic). X2 was the weaker loop at 1.62 V and X1 at 1.98 V. Against the
   same crossings at -40 C the loop gain at a given frequency was within 1 dB,
   but X2 lagged 12 deg more at 100 MHz. The PTAT bias runs the pairs, mirrors
   and X stages at about 1.6 times the current with nearly the same gm, so
   their capacitances grow and the non-dominant poles at the load mirror and
   at the x node fall towards the crossover. High R lowers the x-node poles
   further (R3 on x2, R2 on x1). In X1 the pole of x1, R2 on the gate of MD6,
   lies near 30 MHz, at the crossover itself. CD1 of DVCCTA2 is 200 fF (10/10
   um, was 8.51/8.51 um), and the tails of DDA1 carry 0.75 of their former
   current (note 1.33), so both crossovers move down by about a quarter. The
   worst margins over the five corners and the 16 crossings are 50.8 deg (X1,
   ff_1v98_105_rchigh) and 50.6 deg (X2, ff_1v62_105_rchigh), from the
   stability testbench at the five corners and those two crossings and from
   the same deck at the other crossings. A 72 fF capacitor on the drive node
   of DDA1 gave 58 deg on X1 but added a device to the cell (note 2.12), so it
   was not kept. The slower loops add about 0.4 ns to the filter loop, which
   raises Q after calibration by 0.05 to 0.11 at the five corners (3.97 at tt,
   4.43 at cold_rclow) and lowers the notch at tt from 37.1 to 31.6 dB
   (calibrate and notch testbenches). A longer lead at C2 would take the added
   delay back out.

1.32 Start-up overshoot of vag
   At ff, 1.98 V, -40 C with low R and C the start-up took 3.12 us, and vag
   settled last (startup testbench at ff_1v98_m40_rclow, schematic). ib_vag
   arrives about 0.3 us after en, when the divider tap already stands at 0.93
   V, so the first stage drives g to vss and the output devices charge vag at
   about 2 mA. The follower's bias of 2.5 uA needed about 0.1 us to pull fo
   back up over the four output gates, vag overshot to 1.19 V, and the 8.7 uA
   of the sinks took 2.7 us to bring it back. MFB1 is 16/1 um, two load units,
   so fo turns the outputs off in half the time. The start-up at that crossing
   is 1.54 us, now settled by ib2. Sinks 1.5 times wider gave 2.16 us, and
   widening MF1 with MFB1 gave nothing more. The buffer's worst margin rose
   from 45.5 to 50.8 deg, because the pole at fo moved up.

1.33 Q under mismatch
   With 10 mismatch samples at tt, Q after calibration spread from 3.39 to
   4.42 (calibrate testbench, schematic). Runs with the mismatch of one cell
   or one group of devices set to zero traced most of it to the tails of DDA1
   (AC run at code 17). The gain of X1 is the ratio of the gm of the Y and X
   pairs, each set by its own tail, and X1 sets the damping, so the 4/1 um
   tails moved Q by up to 18 %. The tails are 6/4 um, six times the area, and
   carry 1.84 uA at tt (was 2.42 uA). Q now spreads from 3.66 to 4.29 around
   3.97 (calibrate testbench, 10 samples, schematic). Tails of 8/2 um ran 60 %
   more current, because the 8/1 um bias diode has a higher threshold at its
   shorter length, and cut the X1 margin to 37.5 deg at ss, 1.98 V, 105 C,
   high R and C. Tails of 8/4 um held the current and gave 3.60 to 4.21 with
   45.9 deg on X1 (AC runs at code 17 and stability deck).

1.34 Clock edges on the pin tracks
   With the drawn core in the filter, the calibrate testbench at tt read f0
   as 2.58 MHz and Q as 26.7 after a lock at code 25 (extracted core, first
   channel order). The band-pass current carried a spike of about 15 nA at
   every edge of clk_ref after the calibration, and none on the schematic.
   The gates of the mux and the latch put about 0.23 mV of each clock edge
   on cal, and the pin tracks ran side by side along the channel. The
   extraction gave 29 fF from cal to ocal, 26 fF from ocal to out_bp, 32 fF
   from cal to done and 31 fF from done to out_lp. A first move of ocal alone
   to the top track put out_bp beside cal (29 fF). ocal, cal and done now
   take the top tracks with the vss and vdd tracks between them and the
   rest, their coupling to the outputs is gone from the extraction, and the
   spikes are about 0.13 nA (calibrate testbench at tt, extracted core).

1.35 Detector lead on the drawn core
   With the 120 fF lead capacitor of the mux that was set on the schematic,
   f0 after calibration was 1.49, 1.16, 0.06, 1.95 and 1.43 % high at tt,
   slow, fast, hot_lowv and cold_rclow on the extracted core, and hot_lowv
   did not read as locked. The core's wiring adds lag at the detector. The
   lead capacitor is 8.8/8.8 um (about 160 fF), and 8.3/8.3 um still left
   1.30 % at hot_lowv. With the sizes of notes 1.31 to 1.33 drawn, f0 after
   calibration is 0.57, 0.47, 0.19, 0.83 and 1.42 % high at codes 22, 49, 7,
   44 and 12, with Q of 3.90, 3.97, 4.11, 4.18 and 4.39 (calibrate
   testbench at each corner, extracted core).

1.36 X2 margin and lead on the drawn core
   With the drawn core the X2 loop kept 45.8, 49.7, 44.4, 41.6 and 53.9 deg
   at tt, slow, fast, hot_lowv and cold_rclow (stability testbench, extracted
   core), about 10 deg under the schematic, because the wiring loads the
   drive and x nodes. CD1 of DVCCTA2 is 12/12 um (about 290 fF, was 10/10
   um), which gives at least 47.9 deg at the five corners and 45.6 and
   46.3 deg at the two crossings of ff, 105 C with high R and C. The slower
   loop raised Q after calibration to 4.02, 4.12, 4.22, 4.33 and 4.56, so the
   lead at C2 is 440 Ohm (two 880 Ohm segments of 14.5 um, was 340 Ohm), and
   Q is 3.86, 3.91, 4.08, 4.08 and 4.41 with f0 0.59, 0.43, 0.20, 0.88 and
   1.43 % high (calibrate testbench, extracted core). A calibrate run with
   the transient's largest step at 5 ns in place of 2 ns ended one code lower
   at tt and took as long under full load, so the step stays at 2 ns.

1.37 Generated cell names
   The layout script stopped with a bounding box it did not understand on
   XMOOCALN (16/0.5 um). The PDK names each generated cell by a short hash
   of parameter values that leaves out W and nf, so that device was drawn
   into the cell of a 4/0.5 um device. Each cell is named after its own
   parameters, and a check stops the build where a device lands in another
   cell.

1.38 Units and model bins
   Every input pair, tail mirror and ratio mirror of both DVCCTAs is split
   into equal unit instances in its schematic (instance vectors such as
   XMD3[1:0]), and the layout draws the same units in common centroid. Several
   groups moved into narrower model bins, and the first extraction of the
   split core gave f0 after calibration 2.20 % high at fast and 1.73 % high at
   hot_lowv, where calibration no longer locked (calibrate testbench, extracted
   core). The longer transistor row had stretched node c from 65 to 105 fF and
   ocal from 102 to 148 fF of wiring. The output cascodes of OTA1 and of its
   ocal copy now stand next to DDA1's Y pair at the left end of the row, which
   brings both nodes back to 65 fF, and the lead capacitor of the mux is
   9.6 um (about 190 fF, was 8.8 um).

   The split draws every mismatch sample anew, so the low-pass offset was run
   with 200 samples before and after it (`signoff sim signoff/biquad.toml
   offset --corner tt --samples 200`, extracted core). Its sigma was 0.415 uA
   on commit 9a5df60 and 0.430 uA after the split (make long-runs, recorded in
   doc/long_runs.rst), against 0.5 uA. The 30 samples of the lp_offset row
   gave 0.408 and 0.377 uA.

1.39 Strap columns of the lower row
   With a gate strap on every unit, the capacitor array of the lower row found
   no column clear of the upper row's metal4 straps within 200 um, and the
   layout script stopped. The units of one mirror now share their gate: each
   gate pad reaches its neighbour's in metal1, and only the middle unit keeps
   its strap. Pairs keep one strap a unit.

1.40 Q under mismatch at cold_rclow
   On commit 9a5df60, 10 mismatch samples of the calibrate testbench at
   cold_rclow gave Q from 4.08 to 4.91 around 4.41, six of them above 4.6
   (extracted core). AC runs at code 12 on the schematic core, with Q from
   the -3 dB width of the band-pass output and the mismatch of every group but
   one removed, traced a sigma of 0.20 to DDA1 (0.087), OTA1 (0.087), DDA2
   (0.116) and OTA2 (0.101), with every other group under 0.04. Inside them
   the tails of DDA1, the tail mirror of OTA1, the pairs of DDA2 and OTA2's
   pair and tail dominate. The mismatch of a group is removed by raising mult
   on its devices, which in the kit's models scales only the mismatch term.
   The samples that end high are those that calibrate to low codes. The
   extracted core spreads Q further than the schematic core with the same
   devices (sigma 0.28 against 0.15 at code 12), so every attempt was judged
   on the extracted core.

   Attempt 1. DDA1's tails are two 6/8 um units each (were 3/4 um) and OTA1's
   tail mirror uses 8/4 um units (were 4/2 um), four times the area. The
   schematic sigma fell to 0.15, and the extracted core gave Q 4.25 at
   cold_rclow with samples from 3.99 to 4.89, three above 4.6, and 3.72 at
   tt.

   Attempt 2. DDA2's pairs as 8/1 um units (were 4/0.5 um) put Q at code 12
   between 3.84 and 4.33 on the extracted core, but the gate load on xs2 cut
   the X2 margin to 44.0 deg at hot_lowv and core_notch to 21.8 dB. It was
   not kept.

   Attempt 3. OTA1's pair is two 11.68/0.5 um units a side (W/L 46, was
   23), which raises g1 most where the current is lowest. The extracted core
   gave Q 3.65, 3.71, 3.91, 4.11 and 4.09 at tt, slow, fast, hot_lowv and
   cold_rclow, with samples from 3.49 to 3.92 at tt and from 3.85 to 4.66
   at cold_rclow, two above 4.6.

   Attempt 4. OTA1's pair is two 23.36/0.5 um units a side (W/L 92). The
   extracted core gave Q 3.60 at tt and 3.98 at cold_rclow, with samples
   from 3.39 to 3.71 at tt, one below 3.4, and from 3.58 to 4.22 at
   cold_rclow. A changed layout orders the devices anew and so draws other
   samples, which is why the samples of attempts 3 and 4 differ by more than
   their nominal figures.

   Attempt 5. The lead at C2 is 400 Ohm (two 13.05 um segments, was
   440 Ohm), which raises Q at every corner by a little more at tt than at
   cold_rclow. The whole signoff run on commit 06b5dd6 gave Q 3.65, 3.73, 3.91,
   4.24 and 4.03 at the five corners, with 10 samples from 3.42 to 3.84 at
   tt and from 3.54 to 4.46 at cold_rclow, every one inside 3.4 to 4.6 (the
   project's row q_mismatch, which now samples both corners). The margin at
   tt is 0.02, so a later change that moves Q must be run with its samples.
   The same run gave lp_offset 0.377 uA (30 samples), THD 0.62 % at
   cold_rclow (was 1.16 %) and an X1 margin of 49.9 deg at slow.

   A 15 % larger I_B1 (the qsel leg of the DAC) lowered Q at cold_rclow to
   3.95 on the schematic but raised it to 5.4 at hot_lowv, where OTA1 ran out
   of headroom, and Rs 25 % longer raised Q at every corner by 13 to 16 %.
   Neither was kept.

1.41 Tail current at a longer L
   The 6/8 um tails of DDA1 carry 36 % more current than the 6/4 um ones did
   at the same bias (1.48 against 2.01 uA at tt, operating point of the
   tails alone), because the threshold falls with L, and the X1 margin fell
   from 53.9 to 50.4 deg at tt and from 51.6 to 48.1 deg at hot_lowv
   (stability testbench, extracted core). The extra current also lowers Q at
   cold_rclow, so it is kept.

1.42 Model Q at hot_lowv
   The model bench puts its code where the model's band-reject null lies
   nearest 2.000 MHz. At hot_lowv that is code 51, six steps above the code 45
   to which the extracted core calibrates, and the model's Q there is 4.71
   (model bench at hot_lowv, signoff run on commit 06b5dd6), against 4.6 for the
   project's model_q row. The extracted top agrees: its band-pass gives a Q of
   4.85 at code 51 (the same run) and 4.30 at code 45 (the bench's deck of the
   top, top_ac.sp, run by hand with the code bits set to 45). The null lies
   below the pole because OTA1, node c (80 kOhm against about 0.11 pF) and the
   X1 conveyor delay the damping loop by about 18 ns at hot_lowv. That delay
   acts as a negative capacitance of gm1 tau at node a, which raises the pole
   about 2.5 % above the null at tt (the model's ring-down f0 of 2.048 MHz
   against its null at 1.998 MHz in the same run) and leaves the null
   untouched. Three trials on the model put a lead into the damping loop with
   a capacitor at x1 (the X1 stage conveys its current to Z1). They are the
   model bench's own model decks at tt and hot_lowv, run by hand with cw_x1
   raised and the tune voltage of the chosen code. With 0.1, 0.2 and 0.3 pF
   the model's Q at hot_lowv's null code fell to 4.60, 4.49 and 4.38, but at
   the calibrated codes it fell as well, from 3.67 to 3.63, 3.59 and 3.56 at
   tt (code 21) and from 4.60 to 4.49, 4.39 and 4.30 at hot_lowv (code 45).
   The typical mismatch samples of q_mismatch already reach 3.42, so none is
   built. After the drift fix (notes 1.43 to 1.47) the model's Q at
   hot_lowv's null code (53) is 4.04, and the model_q row is met at the five
   corners (3.62 to 4.04, signoff run on commit db68199).

1.43 f0 with the code held across temperature
   The long runs' drift group on commit 89b79f7 (make long-runs RUNS=drift,
   extracted core) calibrated at -40 C and at 105 C and held each code
   across the range. Seven of its eight cases missed: at tt the code of
   -40 C (25) put f0 3.79 % high at 27 C and 3.91 % high at 105 C, and the
   code of 105 C (21) 4.30 % low at -40 C; at ss, 1.62 V with low R and C
   the code of -40 C (12) put f0 6.55 % high at 27 C and 7.62 % high at
   105 C. The calibration does not run again, so the row f0_cal held only at
   the temperature of the calibration.

   With the code held, f0^2 = gm2 / (C1 C2 R3) follows gm2 against R3. The
   terms, traced on the schematic core at tt between -40 and 27 C, were
   OTA2's pair near an inversion coefficient of 1 (lvt, L = 1 um), whose gm
   at a PTAT current fell with temperature (-4.4 % of f0), R3's poly
   coefficient (+1.4 %), the tail mirror of OTA2, whose diode and tail saw
   different drain voltages (-1.5 % of current at -40 C, more at ss,
   1.62 V), the fold diode against the output copies, whose drains differed
   the same way (-2.4 % at ss, 1.62 V, -40 C), and the PMOS switches of the
   DAC's Q range, which leaked 0.7 uA into pd at ff, 105 C (-2.6 % of I_B2).
   Current laws that add a linear or a square term to iref, and a servo of
   gm2 against a replica resistor, were worked on the schematic and dropped:
   each law fitted one process only, and the servo cost tuning range and
   power.

   The fix removes each term. OTA2's pair is two 104/0.18 um lvt units a
   side in weak inversion, so gm2 = I_B2 / (2 n UT), and the DAC reference
   is the PTAT current scaled by an n-diffusion resistor over a poly one
   (RRA over RRB in the bias), so gm2 follows the ratio of the two
   resistors. A vag-gated replica of the pair (XMOR) holds the drain of
   OTA2's tail diode at the tail node. In both DVCCTAs a cascode (XMO13C)
   under a PMOS follower of the fold node (XMOFS, with XMOFB) holds the fold
   diode's drain at the drains of the output copies, whose cascodes share
   its gate. The Q-range switches of the DAC are NMOS lvt. The drift group
   on commit db68199 (extracted core) holds f0 within 2.31 % of 2.000 MHz and
   Q within 3.60 to 3.97 in seven of its eight cases. The eighth, at ff,
   1.98 V with low R and C, misses by 0.05 % (point 3.10).

1.44 Q over R and C after the drift fix
   With OTA2 in weak inversion, the calibrated gm2, and with it I_B1 and
   gm1, follow C^2 R3, so Q = w0 C1 R2 / (gm1 R1) fell as R and C rose. A
   working copy of the fix gave Q 3.57 at tt and at slow and 4.18 at
   cold_rclow (calibrate testbench at each corner, extracted core). OTA1's
   degeneration holds gm1 near 1 / Rs where the current is high, and Q
   then follows Rs C1 instead, so a larger share of Rs in 1 / gm1 + Rs
   flattens Q over R and C. AC runs of the top at fixed codes (extracted
   core, exploration decks outside the project) judged the attempts, with
   Q read at the codes nearest 2.000 MHz at tt, slow, fast, hot_lowv and
   cold_rclow.

   Attempt 1, Rs 400 um (was 310 um) with I_B1 1.4 times: Q 3.90 to 4.07 at
   four corners, but 18 to 50 at hot_lowv (note 1.45). Attempt 2, OTA1's
   pair three times wider at Rs 400 um: Q 4.2 to 4.8, no flatter. Attempt 3,
   Rs 500 um with I_B1 1.8 times: Q 4.4 to 4.8 and no stable hot_lowv.
   Attempt 4, Rs 380 um with I_B1 1.25 times and the headroom fix of note
   1.45: Q 3.86, 3.92, 4.03, 4.50 and 4.17. Attempt 5, Rs 400 um with I_B1
   1.4 times and that fix: 3.90, 4.00, 4.04, 4.40 and 4.08, with AC mismatch
   samples from 3.66 to 3.98 at tt and from 3.56 to 4.27 at cold_rclow, but
   0.72 mW at tt (note 1.46). Attempt 6 is built: Rs 390 um, now 350 um
   (note 1.47), with I_B1 = 0.26 I_B2 (1.3 times). The signoff run on commit
   db68199 gives Q 3.65, 3.68, 3.89, 3.98 and 3.95 at the five corners, with 10 samples from 3.48 to 3.82 at tt
   and from 3.56 to 4.47 at cold_rclow.

1.45 OTA1's fold node at hot_lowv
   With I_B1 1.4 times, OTA1's fold node rose to 1.24 V at hot_lowv, code 47
   (operating point on the schematic core), because its fold diode, an
   nfet_01v8 whose source stood 0.47 V up on 52.5 um of degeneration,
   needed 0.81 V of gate drive. The PMOS cascode of the fold (XMOF2C, gate
   at pcasc, 0.50 V) then had 8 mV across it, as in note 1.23 for OTA2. The
   fold diode and its copies are lvt, on 30 um of degeneration (0.13 V at
   tt), and the ocal copy's resistor follows at 7.259 um. Near the calibrated
   code at hot_lowv, Q then rises by about 3 % over five codes, where it
   rose by 11 %.

1.46 Supply power after the Q fix
   The larger I_B1 raised the supply power at tt to about 0.72 mW against
   0.7 mW (AC runs at code 24, extracted core, less the latch's current,
   which is off after calibration). The DAC drew I_B2 / 1.2 in its PMOS
   diode besides I_B2 and I_B1 (point 3.4). Its ib_dac diode is now eight
   units and the ib2 mirror twelve against the diode's five, so the diode
   carries I_B2 / 2.4 and the DAC's own current falls by about 15 uA at tt.
   The DAC's unit is 0.34 uA at tt. RRB is 260 um (was 290 um), so
   I_B2 = 0.81 uA (19 + code) at tt, 27 C, and the codes sit inside the
   range with at least 5.8 % of margin (f0 at code 63 at hot_lowv, tuning
   testbench in the signoff run on commit db68199).

1.47 Low-pass offset and the wider OTA2 pair
   With OTA2's pair at two 65/0.18 um units a side, the signoff run on
   commit f667676 gave an lp_offset sigma of 0.513 uA over 30 samples at tt
   (limit 0.5 uA, was 0.377 uA with the 35/1 um units), because the
   offset of the pair scales as one over the root of its gate area. At
   two 104/0.18 um units, with the replica XMOR at the same size, the offset
   testbench gives 0.464 uA (30 samples, extracted core). The larger gate
   load raised Q after calibration by about 2.5 %, and Rs went from 390 to
   350 um.

   The same run on f667676 had one of 10 tt samples calibrate 4.07 % high
   (f0_mismatch, limit 4 %, code 28 where the others lay within 1.35 %).
   Its decisions, traced with the same draws, were wrong at codes 24 and
   28, where the DC level at ocal stepped by 30 to 40 mV between trials:
   that sample's ocal copy was 3.6 uA off balance. Over 20 samples at tt
   code 24 the DC at ocal has a sigma of 66 mV on the extracted core, 53 mV
   on the schematic core, and 46 mV on the schematic of commit 06b5dd6
   (operating points with the latch's 50 kOhm load). The latch is AC-coupled
   at about 2 us, so each code change leaves a step that has not settled at
   the next decision. The draws of the later commits miss no sample (point
   3.9).

1.48 Detector lead after the changes
   With the circuit of notes 1.43 to 1.46, the calibration ended 1.30 to
   1.86 % low at four corners and did not lock at slow and hot_lowv
   (calibrate testbench, extracted core). The lead capacitor C1 of the mux
   was 9.6/9.6 um. At 10.8 and 11.4 um the error grew to 2.6 and 3.3 %; at
   8 um it was 0.19 to 0.48 % high at the five corners, and at 7 um up to
   2.17 % high. C1 is 8/8 um (about 135 fF).

1.49 Short gates in the drawn core
   LVS of the first drawing of OTA2's 0.18 um pair reported vag shorted to
   ib2. Below L = 0.26 um the kit's generator contacts the gates of a
   multi-finger device on both sides, and the script's gate strap over all
   the poly contacts covered source and drain. Those devices are now drawn
   as single-finger units of 13 um (16 units a device), and the script
   stops with an error on a multi-finger device under 0.26 um. The
   n-diffusion resistor was drawn at the generator's default width of
   0.42 um until the script passed its width.

1.50 Q-range switches of the DAC, first attempt
   The Q-range switch that starves I_B1 at fs, 105 C (point 3.7) was made
   of two normal-VT PMOS, 1/0.5 um, bodies at vdd, driven by the
   complements (commit 5c17e68). At fs, ff and sf, 1.98 V, 105 C, low R and
   C, code 21 the gate of the I_B1 leg then sat within 0.4 mV of pd, and
   make crossings at the eight ff and fs crossings at 105 C calibrated fs,
   105 C, low R and C to Q 4.03 and 3.91. But pd falls to 0.76 V at slow
   and cold_rclow, below the threshold of a normal-VT PMOS at ss, -40 C,
   and the gate then sat 39 mV above pd at cold_rclow, code 21 (operating
   point by hand). .ci/run on a clean clone of commit aad345d read a ring
   that does not decay at cold_rclow and THD of 25.9 and 4.7 % at
   cold_rclow and slow, so the attempt was taken back and the NMOS lvt
   switches stand. Operating points at codes 0, 21 and 63 show the old
   switch's gap above 0.3 mV only at the ff and fs crossings at 105 C; a
   switch that passes both ends of pd's 0.76 to 1.56 V, such as an NMOS lvt
   and a PMOS lvt in parallel, is the next attempt.

1.51 Q-range switches of the DAC, second attempt
   Each NMOS lvt pass of the Q-range switch got a pfet_01v8, 1/0.5 um, body
   at vdd and gate on the complement, in parallel, as a transmission gate
   (commit f4ba575). make crossings on that commit (extracted core; the
   calibrate testbench at all 32 crossings, the other testbenches stopped
   unrun) calibrated fs, 105 C, low R and C to Q 4.03 at 1.62 V and 3.91 at
   1.98 V (f0 1.33 and 0.91 % off), and every ss, ff and sf crossing met
   f0_cal and q_cal; fs, 1.62 V, 105 C, high R and C still read Q 4.67.
   signoff run of signoff/biquad.toml on a clean clone of f4ba575
   (extracted core) met every row at the five corners except q_mismatch:
   the eight added devices shift the order of the mismatch draws (note
   2.12), and sample 1 at cold_rclow ended at code 62 with a ring of 17.6
   uA peak to peak that lasts from 2 us to the end of the run. The attempt
   was taken back (commit 9f25520), and the switch waits until that
   oscillation is mended (point 3.11).

1.52 Copy error of the DAC's units, first attempt
   Point 3.10 traced the larger held-code slope at ff to the DAC's NMOS
   units, whose drains sat at pd, 0.5 to 0.9 V above the drain of their
   diode at 1.80 and 1.98 V. Commit 0200955 put a native diode
   (nfet_03v3_nvt, 10/0.8 um) above the ib_dac diode to bias a native
   cascode (60/0.8 um) between the switched units and pd, so that the
   units' drains sat at the diode's drain level. An NMOS lvt pair (4/1 um
   diode, 24/1 um cascode), tried first on a working copy, lifted ib_dac to
   1.32 V at hot_lowv, where the bias block's output mirror left
   saturation, and f0 at code 50 fell by 5.3 % (drift testbench by signoff
   sim, extracted core). With the native pair ib_dac sat 0.09 V above the
   diode's gate at hot_lowv, code 63, where the cascode ran in triode (87
   mV across it, 108 mV of saturation voltage) while the units' drains
   stayed within 20 mV of the diode's drain. Held at code 8 at ff, 1.98 V,
   low R and C, f0 moved from 2.0053 MHz at 105 C to 2.0430 MHz at -40 C,
   +1.88 % against +2.27 % before, and at tt (code 24) by -0.82 % from -40
   to 105 C.

   The cascode also lowered f0 at each code by 0.2 to 0.7 %. The signoff run
   of signoff/biquad.toml on a working copy with the schematic of 0200955
   (extracted core) was stopped before it ended, so its other rows were not
   read; its calibrate testbench had calibrated tt, slow, fast, hot_lowv and
   cold_rclow to codes 24, 48, 8, 50 and 10, f0 0.46, 0.14, 0.21, 0.69 and
   2.36 % high, and the ten samples at tt to within 1.39 %. At cold_rclow
   code 9 reads 0.59 % high in the drift testbench, yet the calibration kept
   code 10. make long-runs RUNS=drift on the same working copy (stopped
   before its held runs at ff and at ss with low R and C) held f0 within 2.17
   % in the four cases of tt and of ss with high R and C. The ff calibrations
   ended at codes 8 (105 C, 0.21 % high) and 7 (-40 C, 0.36 % high), and code
   8 held reads 2.15 % high at -40 C. The calibration at ss, 1.62 V, -40 C,
   low R and C ended at code 10, 2.36 % high, and that code held reads 2.31,
   3.17 and 2.50 % high at -40, 27 and 105 C (drift testbench by signoff sim
   on the working copy), so the miss moved from ff to ss with low R and C.
   The attempt was taken back (commit 50e3f7a).

   The calibration keeps the highest code whose f0 lies below a detector
   threshold. From the codes that it kept and cleared here and on commit
   db68199, that threshold lies 2.1 to 2.6 % above 2.000 MHz at fast and
   at cold_rclow, where one code step is 1.7 to 1.85 %, and under 0.9 % at
   slow and 1.4 % at hot_lowv. With a controller that released the hold
   five edges later (a working copy, not committed), the same cascode
   calibrated fast to code 9, 1.92 % high, instead of code 8, so the
   decision at code 9 there is made on a small margin. A held-code slope of
   1.9 % at ff leaves room for a landing of at most 1.1 % above 2.000 MHz,
   which the detector at the low-R-and-C corners does not give. The slope
   and the detector threshold have to be mended together; the next attempt
   starts from the threshold (point 3.10).

1.53 Copy error of the DAC's units and the detector's lead, second attempt
   The native cascode of note 1.52 stands again (MCR 10/0.8 um and MCO
   60/0.8 um, nfet_03v3_nvt), and the lead capacitor C1 of the mux is
   8.5/8.5 um (about 150 fF, was 8/8 um), which lowers the detector's
   threshold at every corner (commit f8c56f0). The signoff run of
   signoff/biquad.toml on a clean clone of that commit (extracted core)
   calibrated tt, slow, fast, hot_lowv and cold_rclow to codes 24, 47, 8,
   50 and 9, f0 0.46 % high, 0.56 % low, 0.21, 0.69 and 0.64 % high, and
   met every row, with its three planted faults caught (SIGNOFF PASS). make long-runs RUNS=drift on the same
   commit held f0 within 2.17 % of 2.000 MHz and Q within 3.59 to 3.97 in
   all eight drift cases; the case that missed before, ff, 1.98 V, low R
   and C calibrated at 105 C, ends at code 8, 0.27 % high at 105 C, and
   reads 2.15 % high at -40 C. The mismatch group of make long-runs and
   make crossings were not run on this commit, so the records of their
   misses (mismatch_corners and the crossing rows of the pending list) are
   those of commit db68199.

1.54 Release of the hold after the start-up transient
   The controller asserted cal, which lets nodes a and b go, at the first
   edge after its reset was released, 1.49 us after en. From a power-up
   (release testbench: vdd ramped in 1 us, en 1.26 us later, code held at
   32, the controller driving cal and done; extracted core) the band-pass
   current at cold_rclow takes a kick of 6.4 uA peak to peak 2.3 to 2.7 us
   after en from the start-up of the bias and vag, with nodes a and b held
   or free. With the release at 1.49 us that kick reached a free filter.
   On 40 draws at cold_rclow (signoff sim long_runs/biquad_long.toml
   release --samples 40, commit 5413864), draw 5 then rang at about 9.8
   uA peak to peak from 2.3 to about 11 us after en, and draws 5 and 36
   read 9.09 and 7.02 uA over cycles 5 to 8 of bit 5, against 0.30 to 0.69
   uA in the other 38. Of the 160 runs at cold_rclow with that release (seed
   sets 1 and 3 with vdd already up at the start, as in the calibrate
   testbench, and sets 1 and 5 from the power-up), none carried more than
   0.48 uA at the end of its run (15 to 19 us after the start with vdd up,
   16 to 20 us from the power-up), so the lasting oscillation of point 3.11
   was not met on these draws; seed set 5 held three more draws that rang through bit 5 (3.18, 2.90 and
   2.00 uA). The calibration from the power-up (calibrate_ramp) on draws 1
   to 5 still met f0_cal and q_cal (1.35 to 1.95 %, Q 3.91 to 4.27): draw
   5 rang through bit 5's decisions and ended at code 8 all the same.
   Draw 50022 of set 5 through that testbench (its run deck with the seed
   changed, run by hand) rang at about 9 uA until 5 us after en and
   calibrated to code 10, 2.06 % high; with the later release below the
   same draw, run the same way, shows only the start-up kick while held and
   ends at the same code.

   The controller now asserts cal at the fifth edge after its reset, 3.49
   us after en, past the start-up row's 3 us, and waits three edges instead
   of seven before bit 5, so done still comes 28.99 us after en and every
   bit keeps its timing (commit dfe3833). On the same 40 draws the band-pass
   current then reads 0.30 to 0.48 uA over bit 5 and from 16 to 20 us
   (draws 5 and 36: 0.34 and 0.31 uA), and 10 draws at each of tt, slow,
   fast and hot_lowv read 0.37 to 0.85 uA, the calibration signal at code
   32 there, over bit 5 and at the end alike. The calibration from the
   power-up on draws 1 to 5 ends at the same codes as before. The signoff
   run of signoff/biquad.toml on a clean clone of commit 10956b0 (this controller,
   before its rebase onto the fixture's mend) calibrated the five corners
   to the codes of commit f8c56f0 (24, 47, 8, 50, 9) and met every row but
   model_f0 and model_q, whose model bench had stopped on an include of the
   fixture (note 2.27); signoff sim of the model bench on commit dfe3833
   met both.

   The runs behind this note, each with the extracted core: ``signoff sim
   long_runs/biquad_long.toml release_op --corner cold_rclow --samples
   40``, ``... release --corner cold_rclow --samples 40`` and the same with
   --seed 5, on commit 5413864; the sets with vdd up from the start ran an
   earlier form of the release deck (the calibrate testbench's fixture, en
   at 0.76 us, read 15 to 19 us after the start) on the working copy before
   that commit, with and without --seed 3, and that form is not kept;
   ``... calibrate_ramp --corner cold_rclow --samples 5`` on commit
   7d97835; with the controller of dfe3833, ``... release --corner
   cold_rclow --samples 40`` on commit 10956b0, ``... release --corner
   tt,slow,fast,hot_lowv --samples 10`` on commit 8b88740 and ``...
   calibrate_ramp --corner cold_rclow --samples 5`` on commit dfe3833
   (the rebases between them changed only the fixture's include, rows of
   long_runs/biquad_long.toml, the Makefile and the pending list). The two
   runs of draw 50022 took the run deck of calibrate_ramp, sample 50001,
   with the seed set to 50022 and the controller's design of each commit.

2 Testbenches
-------------

2.1 Redirection in ngspice control blocks
   A comparison written with > or < in a .control block is read as an output
   or input redirect. The decks use gt and lt.

2.2 alter before the first analysis
   An alter of a source's AC magnitude is ignored until the circuit has been
   set up, so the stability deck runs an operating point first.

2.3 Phase margin of the X loops
   The filter's own resonance shows in the X loops below 5 MHz, and
   continuous phase from 1 kHz carries a multiple of 360 deg. The margin is
   read from the wrapped phase at the last unity crossing.

2.4 Trapezoidal ringing
   Trapezoidal integration rang point to point on diode currents and made the
   DAC's 32 to 31 step look like 0.5 us. The DAC settling deck uses gear.

2.5 Operating point of the latch
   An operating point with cal high lands on the latches' metastable point
   (59 uA at tt). Idle currents are taken from a short transient.

2.6 Figures from measures
   Every result of meas in a deck is printed as name = value, so it is read
   as a figure of the testbench. Names of intermediate measures are kept apart
   from the names of figures that rows judge.

2.7 Post-step arguments
   The sign-off tool runs a post step through a shell, so a vector name such
   as i(vam_bp) on its command line was read as shell syntax and the step
   failed. Vector names in post commands are quoted.

2.8 Argument order of the THD figure
   measure.tcl passed the start time where thd.tcl expects the frequency, so
   the window fell outside the record. Test measure-1.3 caught it, and the
   arguments are passed in the procedure's order.

2.9 A pending row under a stretch row
   A stretch row gates nothing, so a pending row under it has nothing failing
   beneath it, and the sign-off tool fails such a row. The open model bench
   of the notch stretch row stands under a key of the project's own.

2.10 Lock figure
   The first lock figure was 1 wherever done was high and the code lay inside
   the range, so calibrations that ended 31 % low read as locked. The post
   step now reads the final code and done level written by the deck and the
   ring-down's f0, and sets locked only where f0 lies within two DAC steps
   (one step taken as 50/(19 + code) %).

2.11 Phase of en
   en rose at a falling edge of clk_ref, which gave 28.75 us. It rises 10 ns
   after a rising edge, and the calibration time is 28.99 us.

2.12 Order of mismatch draws
   ngspice draws the mismatch of each device in netlist order, so a device
   added to a cell redraws every device placed after it, and the samples
   before and after such a change are different parts. A change of size
   keeps the draws. q_mismatch figures are compared only across changes of
   size.

2.13 Edge feedthrough in the ring-down
   On the extracted core the 1 ns step of the calibrate testbench reaches
   out_bp through the wiring capacitance as a few extrema within 15 ns of
   the step. The fit took them as the ring's first half periods and read
   2.33 MHz and Q = 13 from a ring of 2.01 MHz. Starting the fit where the
   spacing of the extrema first reached half their median still took in the
   rise to the first peak (128 ns against half-periods of 251 ns) and read Q
   as 4.37 and 4.90 at tt and cold_rclow. The fit starts where the spacing
   first reaches 3/4 of the median (tcltest ringdown-2.2), and the same
   records give 3.90 and 4.39.

2.14 Context of a fault patch
   The R3 fault's patch carried the lead segments' length as context, so it
   no longer applied after the lead grew to 14.5 um, and the faults check of
   the CI run on commit 1d97230 ended in an error. The patch was written
   again with one line of context.

2.15 Run time of the extracted benches
   With the extracted core the CI run on commit 83331fc took 2664 s, over
   the 30 minutes that CI aims at, and calibrate and thd take most of it.
   The core's C-only extraction adds about 2,100 wiring capacitors, so the
   benches now use KLU as ngspice's direct solver. A calibrate run at tt took
   201 s with KLU and 242 s without, with the same code and Q and f0 within
   0.006 %. At hot_lowv and cold_rclow the calibrate, thd, startup and
   tuning figures with KLU equal those of the crossing run without it within
   0.01 % of each figure, and the stability margin differs by 0.03 deg
   (47.96 against 47.93 deg at hot_lowv; signoff sim of each bench on the
   extracted core, commit c7b09ee). The CI run on a fresh clone of commit 0364418, with KLU, took
   676 s, with no other job on the machine. The earlier CI runs shared the
   machine with other simulations, so how much of the drop comes from KLU
   and how much from that load was not measured.

2.16 Run time of the model's block runs
   Every small-signal run of the DAC, bias and both DVCCTAs solves a new
   operating point, which needs gmin stepping from the bias block, and a DC
   sweep over the 64 codes with the code bits made by behavioural sources
   took about 30 s. The bench runs the Z-driven run (gm) at every code, the
   full set only at codes 0, 31, 63 and the chosen code, and interpolates the
   rest. One corner takes about 47 s.

2.17 Current into the X port
   A 1 A test current into x1, in the same AC run as the drive of the O
   node, put about 2,700 V on x1, and its coupling made OTA1's output look
   like a negative capacitance of 0.9 pF (model bench at tt, block runs from
   the schematics, before the model bench was committed). The X port has its
   own run.

2.18 Q of the model
   The model's Q is taken from the ring-down of a 10 mV input step with the
   measurement code of the calibrate testbench, so it is the Q of the pole
   pair, as q_cal is. The -3 dB width of the band-pass gives the same Q
   within 0.2 % at tt and hot_lowv (model bench, signoff run on commit 06b5dd6),
   and the bench prints both.

2.19 Controller testbench
   A missing biquad_sar.vvp makes d_cosim wait for ever with no error, so
   sar_bench checks for it and for the model first. A sign threshold of
   exactly 0 V on out_bp against vag made the operating point alternate
   between the analog and event solvers, and it sits at -1 nV. The model's f0
   lies about 5 % below sqrt(gm2 / (C1 C2 R3)) at its defaults (fixed-code
   runs of sar_bench on the model), so each
   start's R3 is found by a few fixed-code runs, and no AC figure of the
   model predicts the latch's flip (the band-pass leads by about 10 deg at
   its peak), so the right code comes only from the sampled sign.

2.20 Controller flow
   The flow's lvs target stops in KLayout on conb_1, which the platform's
   netlist draws as resistors with no value, so scripts/sar_flow.tcl runs
   finish and drc only. ABC reads the SDC's period as picoseconds, so
   ABC_CLOCK_PERIOD_IN_PS is set to 500000. In sky130_fd_sc_hd, ss at -40 C
   is slower than ss at 100 C at 1.60 V, so the slow corner is ss_n40C_1v60.
   A hold margin of 0.1 ns left 0.09 ns on the removal checks behind run_n
   (sar_flow run while the flow settings were written), and 0.2 ns is set. The flow's DRC deck checks only the back-end layers
   (FEOL = false). Its stages do not depend on config.mk, so every run starts
   from an empty work folder.

2.21 Long runs on the model
   With an internal step above the output step and interpolated output,
   ngspice wrote a compressed record with no error (it ended at 31 us of a
   40 us run), so the step is half the output step and scripts/model_runs.tcl
   checks the grid. A step passed through a control-language variable kept
   six digits and put false sidebands near -127 dBc, so it reaches .tran as a
   .param. ngspice's own Hann window left a skirt of -112 dBc two bins from the
   tone, where a window formed with let gives -194 dBc. The THD window of 512
   periods ran one step past the record, and 511 periods are taken.

2.22 Plot runs
   destroy in a loop of AC runs also removed the vectors that the loop had
   made, so the values are kept in variables and in a vector made before the
   first analysis. The six code pins of the whole IP switch about 30 ps apart,
   which drew spikes on the code trace, so a code held for less than 1 ns is
   dropped. gnuplot's enhanced text turned underscores into subscripts, and
   the terminal is opened noenhanced. In the qsel testbench a vector of the
   operating-point plot was gone in the AC plots that followed, so each Q is
   printed inside the loop with echo.

2.23 Tests of the controller's scripts
   The first tcltest cases of scripts/sar_bench.tcl found four faults: a
   time that was not a number was compared as a string, values shorter than
   the times gave an empty result, a row past the end of the code table read
   as code 0, and -targets with no code printed failures = 0 without a check.
   Each now fails with a message. One case of scripts/sar_flow.tcl failed only
   under make test, because the outer make's settings made the stand-in flow
   print its directory lines, and the case now clears them.

2.24 Controller design in a mixed-case path
   In a clone under a folder with capital letters, the closed-loop run of
   sar_bench waited for ever: ngspice lowers the case of a .model line, so
   d_cosim handed Icarus a path that does not exist, and Icarus stopped while
   ngspice kept waiting (seen in a CI run on an earlier state of
   the bench that the history no longer holds). The bench now
   copies the controller's design into each run folder as controller.vvp and
   names it relative to the deck, as the sign-off tool does for the calibrate
   testbench.

2.25 Runs on a shared machine
   The runs behind the docs of commit 06b5dd6 (the whole signoff run, make
   crossings, make long-runs and make plots) first ran at once, with a load
   of up to 40 on 8 cores. Calibrate runs then took 22 minutes of wall time
   against about 3.5 alone, close to the 30 minutes after which signoff
   stops a run, and a calibrate run at hot_lowv started at the lowest
   priority beside them was stopped at that limit. The runs were then spread
   so that about 12 to 15 threads ran at once, and every run that the docs
   cite ended within the limit. The 30 minutes stand; the fix is to keep the
   threads near the number of cores.

2.26 Power-up against a supply already up
   The testbenches' fixture holds vdd at its value from the start, so a
   run begins at the operating point of the disabled IP. From that start
   the release ring at cold_rclow, code 32, peaked at 1.3 uA without
   mismatch, and no draw of seed sets 1 and 3 carried more than 0.48 uA 14
   to 18 us after en (the only window read there); from a power-up, vdd ramped in 1 us with
   en low, the nodes start discharged, the start-up kick of the bias and
   vag grows to 6.4 uA, and draws 5 and 36 of set 1 rang through bit 5
   (note 1.54). The release testbench and calibrate_ramp start from the
   power-up (bench/fixture_ramp.spice).

2.27 Nested include through $ROOT
   When the fixture was split (commit 5413864), bench/fixture.spice took in
   bench/fixture_loads.spice through $ROOT. signoff sets ROOT for its
   decks, but the model bench writes its own decks and runs plain ngspice,
   which stopped on the unset variable, so model_f0 and model_q gave no
   value in the signoff run on commit 10956b0. The include is now relative
   (commit 8942d9e): ngspice reads it beside the file that holds it, and
   signoff inlines it the same way.

2.28 Run folders link the controller's design
   A signoff run folder holds the controller's design as a link to
   build/sar/biquad_sar.vvp. A by-hand copy of such a folder kept the link,
   and copying another design over it overwrote the build's design for a
   few seconds, while other runs were starting. The by-hand run that
   started then was stopped and run again; each by-hand folder now holds
   its own copy of the design, and no cited run started in that window.

3 Open points
-------------

These points are not covered by a row yet, or are met with little margin.
Points 3.1 to 3.6 were first seen at the schematic level, in the block
testbenches named in section 1. Their later figures, and those of points 3.7
to 3.10, come from the runs that they name. They stay open for the next
design pass.

3.1 Loop delay against its budget
   The raw excess delay of the two-integrator loop fell from 6.2 to 7.2 ns to
   about 2.7 ns at tt (note 1.26), against a budget of about 2 ns for a fixed
   lead. The slower X loops of note 1.31 add about 0.4 ns, and the drawn
   core's wiring adds more (note 1.36). The 400 Ohm lead at C2 (note 1.40)
   holds Q after calibration inside its row at the five corners and under
   mismatch at tt and cold_rclow, but a lead that follows 1/gm2 is not
   built, and the net delay still makes Q rise where the currents are low.

3.2 Cascode headroom at the fast corner
   With vag raised by 60 mV at ff, 1.98 V, 105 C, the Z-side PMOS cascode of
   DVCCTA2 keeps 24 mV beyond saturation. The headroom rule is met at the slow
   corner, where it is set.

3.3 vag buffer
   The buffer needs 120 pF of MIM decoupling (about 60,000 um2) to stay under
   300 Ohm up to 10 MHz at 25 uA. Its offset under mismatch is 3.8 mV sigma
   (10 samples), and at the fast corner the disabled output leaks about
   2.9 uA, which holds vag near 60 mV while en is low.

3.4 DAC supply current
   The DAC's PMOS diode carries I_B2 / 2.4 besides ib2 and ib1 (note 1.46),
   about 14.5 uA at tt, code 24, against 20 uA planned for the DAC and the
   bias together. Supply power meets its row with 14 uW of margin at tt
   (0.686 mW, signoff run on commit db68199).

3.5 Latch at the fast corner
   The latch resolves 0.2 mV at ff, 1.98 V, 105 C, and decisions of 0.1 mV
   fail there.

3.6 Schematic sources
   The first drafts of the leaf schematics were written out by scratch
   scripts in the labels-only style. The schematics are the sources now, are
   edited directly, and every one of them is drawn by function. The bias and
   the latch were redrawn last, and netgen matches each of their netlists
   uniquely against the labels-only one it replaced.

3.7 The crossings of commit db68199
   make crossings on commit db68199 (doc/crossings.rst, extracted core) ran
   every testbench at the 32 crossings of process (ss, ff, sf, fs), supply,
   temperature and passives, and 9 crossings missed a limit. The worst are
   at fs, 105 C with low R and C, where the calibrated Q reads 11.46 at
   1.62 V and 25.97 at 1.98 V (f0 28.55 % off, not locked). An operating
   point of the top at code 21 at fs, 1.98 V, 105 C, low R and C (the
   stability deck with its loops closed, by hand) traced it to the Q-range
   switch of the DAC: the gate of the selected I_B1 leg reaches pd through
   two NMOS lvt in series whose bodies sit at vss while pd is at 1.43 V, so
   they conduct weakly, and that gate sits 0.24 V above pd, against 1 mV at
   ff. I_B1 falls to 2.2 uA against 12 uA at ff, and OTA1's damping is lost. These
   NMOS switches replaced PMOS ones that leaked at ff, 105 C (note 1.43),
   and the sf and fs crossings were first run after that change.

   The X2 loop keeps 43.3 to 44.8 deg at ff and sf, 105 C, high R and C, at
   sf, 1.62 V, -40 C the vag buffer's loop gain has no unity crossing, so
   the stability testbench reads no margin, and start-up there settles in
   4.68 and 5.47 us. f0 at code 63 lies 1.5 % and 0.7 % above 2.000 MHz at
   ff and fs, 1.62 V, 105 C, high R and C. The 16 ss and ff crossings of
   commit 06b5dd6 had missed only the X2 margin (44.6 deg). Each miss
   stands in signoff/pending, and none is mended yet.

3.8 Notch depth under mismatch
   The stretch row notch_depth asks for 40 dB at the band-reject null under
   mismatch on the model. The model gives 27.2 to 31.6 dB over 10 samples at
   tt (model_notch testbench, signoff run on commit db68199), and 28.3 dB
   without mismatch, against 39.7 dB for the extracted top at the same code
   (26, model bench in the same run). The
   residue at the null comes from the net loop delay and the losses at nodes
   a and b, so a deeper null needs a lead that follows the loop's delay over
   the code range (point 3.1). The row gates nothing and is printed.

3.9 DC level at ocal under mismatch
   Over 20 samples at tt, code 24, the DC level at ocal has a sigma of 66 mV
   on the extracted core against 46 mV on the schematic of commit 06b5dd6
   (note 1.47). The latch is AC-coupled at about 2 us, so a code change
   leaves a step that has not settled at the next decision. On commit
   db68199 the calibrate testbench with 10 samples at each corner (make
   long-runs, extracted core) kept every tt sample within 2.37 %, but five
   of the 40 samples at slow, hot_lowv and cold_rclow calibrated 3.04 to
   4.61 % high, and two of them read a Q of 5.04 and 4.83. The fifth draw
   at slow was run again at its final code 51 through the drift testbench
   (the same draws, extracted core, signoff sim by hand): its band-pass peak
   lies at 2.087 MHz with a Q of 6.10, against 2.048 MHz and 3.71 without
   mismatch, and no node of the core's operating point moves by more than
   14 mV. That draw raises Q through the small-signal gains rather than by
   taking a device out of saturation, and its calibration ended about six
   codes high. The other samples that missed were not traced. A coupling
   that settles within a decision window, or an ocal copy with a smaller
   offset, is not built.

3.10 Drift residue at ff with low R and C
   With the code held, f0 at ff, 1.98 V with low R and C rises by about
   2.3 % from 105 to -40 C (drift group of make long-runs on commit
   db68199, extracted core), where one code step is 1.85 %. The calibration
   at 105 C ended 0.68 % above 2.000 MHz at code 8, and that code put f0
   3.05 % high at -40 C, against 3 %. The other cases keep at most 2.31 %.
   A smaller slope at ff, or a calibration that ends below 2.000 MHz where
   f0 will rise, would close it; neither is built.

   Operating points of the top at code 8 (extracted core, run by hand on
   the decks of signoff sim drift on commit f4ba575) split the slope. From
   105 to -40 C, gm of an OTA2 pair unit falls to 0.953 of its value at ff,
   1.98 V, low R and C and to 0.935 at tt, 1.80 V, while R3 falls to 0.929
   at both, so gm2/R3 rises by 2.6 % at ff against 0.6 % at tt (f0 by 1.3
   and 0.3 %). gm/ID of the pair moves alike at both (1.636 and 1.634
   times); the current makes the difference. The OTA2 tail current falls to
   0.581 at ff against 0.571 at tt: the 10 MOhm across iref adds a nearly
   fixed share that is larger at 1.98 V (the bias input falls to 0.637
   against 0.633), and the DAC's gain from ib_dac to the tail rises by 1.2
   % from 105 to -40 C at ff against 0.5 % at tt. Of that, the NMOS unit
   sinks give 0.83 % against 0.28 %: their gain stands 1.1 % above the 27
   to 8 of their units at ff, 105 C and 2.0 % above it at ff, -40 C (0.7
   and 1.0 % at tt), while their drains sit near pd, 0.6 to 0.8 V above the
   drain of their diode, which suggests that the drain voltage that the
   diode does not copy weighs more where the thermal voltage is smaller and
   the devices sit deeper in weak inversion; but units and diode at twice
   the length (16/2 um, in the same operating points by hand) moved that
   rise only from 0.83 to 0.76 % at ff. The same operating points on the
   present circuit (drift decks of commit 6d043f9, NMOS switches) agree
   with those of f4ba575 within 0.01 %, and there the off pass devices of
   the Q-range legs carry under 10 pA, so leakage into pd is not the cause.
   A single unit, nfet_01v8 at 8/1 um with the kit's models at those
   corners (by hand), carries about 1.5 % more at 1.35 V of drain voltage
   than at 0.68 V near the units' current at ff, 105 C and about 2.7 % more
   at ff, -40 C, and nearly as much at 16/2 um, so the drain voltage that
   the diode does not copy remains the likely cause; pd, and with it the
   units' drains, sits higher at 1.98 V, which fits the larger share at ff.
   Holding the units' drains at the diode's drain voltage removes most of
   it (note 1.52). The PMOS stage and the core's tail mirror add 0.17 %
   each at ff (0.03 and 0.21 % at tt). The source followers that copy the
   n-diffusion drop onto the poly resistor in biquad_bias leave the poly
   drop 3.2 and 2.7 % high at -40 C and 1.1 and 0.5 % high at 105 C (tt and
   ff), which flattens the slope alike at both corners. The rest of f0's
   rise, about 1 % at both, does not come from gm2/R3. One attempt, a
   native cascode on the DAC's units, lowered the slope at ff to 1.88 %
   but moved the calibration at ss, 1.62 V, -40 C, low R and C to the
   code above, which then missed at 27 C (note 1.52), and was taken back.
   The calibration at the low-R-and-C corners keeps codes up to about 2.1
   to 2.6 % above 2.000 MHz, so a held-code slope near 2 % meets 3 % only
   where the calibration happens to end low. The second attempt (note
   1.53), the same cascode with an 8.5 um detector lead, held f0 within
   2.17 % in all eight drift cases.

3.11 Lasting oscillation under mismatch at cold_rclow
   With the mismatch draws of commit f4ba575 (note 1.51), sample 1 of the
   calibrate testbench at cold_rclow (signoff run, extracted core) rings
   from the release of the hold at 2 us, with the code at 32, to the end of
   the run, at 17.6 uA peak to peak, and the calibration ends at code 62.
   The same draw through the drift testbench (extracted core, signoff sim
   long_runs/biquad_long.toml drift --corner cold_rclow --samples 2 by
   hand) reads Q 4.75, 4.90, 5.23 and 5.72 at codes 9, 20, 32 and 45,
   against 3.94, 4.02 and 4.20 without mismatch at codes 9, 20 and 32, so
   the filter is stable for small signals at each of those codes. A
   transient of that draw's calibrate deck to 8 us (by hand) shows, over 5
   to 8 us, x1 swinging 68 mV peak to peak about a level 20 mV above vag
   while node c, DVCCTA1's Y1 input, swings 37 mV, the common source of
   DVCCTA1's Y pair moving by 59 mV, and node a, OTA1's input, by 11 mV,
   which points to DVCCTA1's follower, not OTA1, leaving its linear range.
   Its operating point at code 32 (by hand) puts c and x1 21 mV above vag
   and a 7 mV below. Started from that settled operating point instead, the
   same draw at code 32 (drift deck turned into a transient by hand) rings
   down from a 0.5 V burst at its input within 4 us, and with cal high,
   done low and clk_ref running it carries 0.41 uA peak to peak, against
   0.37 uA without mismatch. With the controller replaced by static pins
   (code 32, cal high from the start of the run, the calibrate deck by
   hand), the same draw rings at 10 to 11 uA peak to peak from 2 to 7 us
   after the start and falls to 0.41 uA only by 10 us, past the first
   decision of the calibration (about 9 to 10 us), so the start-up of that
   draw at cold_rclow can turn the first decisions. At code 62, where f0
   lies near 3.3 MHz, a 0.8 V burst at 3.3 MHz leaves the filter in a
   lasting ring of 16 uA peak to peak with and without mismatch (the drift
   deck turned into a transient, by hand, on the netlist of f4ba575 at
   cold_rclow and of the present circuit, that of commit db68199, at the
   other corners), while a 0.1 V burst dies out; the same 0.8 V burst dies
   out within 5 us at the codes that the five corners calibrate to (tt 24,
   slow 48, fast 8, cold_rclow 9) and at code 32 at cold_rclow. The runs
   point to a chain: a start that has not settled by the first decisions,
   wrong decisions that raise the code, and a lasting ring at the top codes
   at cold_rclow. On a working copy of f4ba575 whose controller kept cal
   low for five more edges (cal at 3.49 us after en, after the 3 us in
   which the startup row holds the bias, vag and node a settled) and waited
   three edges instead of seven before bit 5, so that done still came
   28.99 us after en, the same draw calibrated to code 10, f0 2.16 % high,
   with Q 4.61 against 4.6 (calibrate testbench by signoff sim at
   cold_rclow with 10 samples, extracted core; that run was stopped after
   samples 1 and 2, and sample 2 read as before). A later release thus
   keeps the start-up ring out of the decisions of that draw, but its Q
   under mismatch still sits at the row's edge. That later release is now
   the controller's (note 1.54); the oscillation itself, which a large
   burst starts at code 62, stays.
