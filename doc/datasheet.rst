.. ==============================================================================
.. datasheet.rst  Datasheet of bionic-biquad
.. ==============================================================================

=============
bionic-biquad
=============

2.000 MHz trans-admittance band-pass and notch filter with start-up calibration
on SKY130

1 Description
=============

bionic-biquad is the receive filter of an inductive proximity-sensor chip. It
senses the pickup coil's voltage at a high-impedance gate and delivers
band-pass, low-pass and band-reject currents to a current-mode demodulator.
The pole frequency is set to 2.000 MHz by a start-up calibration against the
chip's 2.000 MHz reference clock, and Q is held near 4 by a bias ratio that
follows the calibration. The IP runs from one supply of 1.62 to 1.98 V over
-40 to 105 C.

The filter is the DVCCTA biquad of Shankar and Singh, "High input impedance
trans-admittance mode biquad universal filter employing DVCCTAs and grounded
passive elements" (section 3). Two DVCCTAs, C1 and C2 (cap_mim_m3_1) and R1,
R2 and R3 (res_high_po) form the filter, and every grounded element returns
to an on-chip analog ground vag = vdd/2. With R1 = R2 = R the filter follows

::

    w0^2 = gm2 / (C1 C2 R3)        Q = w0 C1 / gm1        I_BP(f0) = Vin / R

gm2 is set by a 6-bit current DAC, I_B2 = 0.9 uA (19 + code) at 27 C, and
gm1 follows it at a ratio set by qsel. A lead of 400 Ohm in series with C2
offsets the excess delay of the two-integrator loop.

The blocks are connected as the following diagram shows.

::

            clk_ref ──────────────┬──────────────────────┐
                                  │                      │
  in ──► biquad_mux ── fin ──► biquad_core ── ocal ──► biquad_latch ── cmp ──► biquad_sar
          (cal: 40 mVpp        (DVCCTA1, DVCCTA2,         (50 kOhm, AC-coupled      │
           square on vag)       R1 to R3, C1, C2)          StrongARM)               │
                                  │  ▲   ▲                                          │
              out_bp, out_lp, ◄───┘  │   └── ib1, ib2 ◄── biquad_dac ◄── code[5:0] ◄┘
              out_br                 │                        ▲           cal, done
                                     └── ib_dva1, ib_dva2 ◄── biquad_bias ◄── iref, en
                                                               │
                                          vag ◄── biquad_vag ◄─┘

2 Pins
======

The pins are listed in the following table.

==============  ===========  ====================================================================
Pin             Direction    Description
==============  ===========  ====================================================================
vdd, vss        supply       1.62 to 1.98 V
en              input        enable, level-sensitive, must stay low while vdd ramps
clk_ref         input        2.000 MHz reference clock, CMOS levels
in              input        coil voltage, biased at vag by the host
vag             output       analog ground, vdd/2, for the coil's bias only
iref            input        2 uA into the pin at 27 C, proportional to absolute temperature
qsel1, qsel0    input        Q range, static, 01 gives Q = 4
out_bp          output       band-pass current into the demodulator input, held near vdd/2
out_lp          output       low-pass current, as out_bp
out_br          output       band-reject current, as out_bp
done            output       calibration done, high from the end of calibration until en falls
code[5:0]       output       tuning code, held after done
==============  ===========  ====================================================================

3 Operating conditions
======================

The IP is specified and verified under the conditions in the following
table. The testbenches load each current output with the demodulator's
input, modelled as 5 kOhm of res_high_po to a mid-supply source, drive in
through 1 kOhm from vag and drive clk_ref with 1 ns edges through 100 Ohm.

==============================  =====================================================
Condition                       Value
==============================  =====================================================
Supply                          1.62 to 1.98 V
Temperature                     -40 to 105 C
Process                         every sky130 corner, R and C both low or both high
Reference current iref          2 uA at 27 C, PTAT, 10 MOhm or more in parallel
Reference clock clk_ref         2.000 MHz, CMOS levels
Input in                        biased at vag, 100 mVpp at f0 for the THD figure
Output loads                    held near vdd/2 by the demodulator input
en                              low while vdd ramps, then high for calibration
==============================  =====================================================

4 Electrical characteristics
============================

The characteristics are given at the five sign-off corners, which stand for
the specified range: tt (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, high R
and C), fast (ff, 1.98 V, 105 C, low R and C), hot_lowv (ss, 1.62 V, 105 C,
high R and C) and cold_rclow (ss, 1.62 V, -40 C, low R and C). The 32
crossings of process (ss, ff, sf, fs), supply, temperature and passives
between them were last run outside CI on commit db68199, before the DAC's
cascode and the 8.5 um detector lead (make crossings, "Crossings of the
specified range"), and 9 of them missed a limit there; they have not been run
on the present circuit. At fs, 105 C with low
R and C the calibrated Q reads 11.46 and 25.97, far outside its row, because
the DAC's Q-range switch starves I_B1 there. The X2 loop keeps 43.3 to
44.8 deg at ff and sf, 105 C, high R and C, the vag buffer's margin could not
be read at sf, 1.62 V, -40 C, where start-up takes up to 5.47 us, and the
tuning margin at code 63 falls to 0.7 % at fs, 1.62 V, 105 C, high R and C.
Section 11 lists them.

Every figure in the following table comes from transistors, with the filter
core extracted from its layout (capacitance only), the other blocks from
their schematics and the controller in Icarus through d_cosim, in the
signoff run of signoff/biquad.toml on a clean clone of commit 10956b0, which
holds the present circuit, controller and configuration (it entered the
history as commit dfe3833). qsel is 01.

==================================  ================  ==========  ==========  ==========  ==========  ==========  ============
Parameter                           Limit             tt          slow        fast        hot_lowv    cold_rclow  Testbench
==================================  ================  ==========  ==========  ==========  ==========  ==========  ============
Calibrated code                                       24          47          8           50          9           calibrate
f0 after calibration (ring-down)                      2.009 MHz   1.989 MHz   2.004 MHz   2.014 MHz   2.013 MHz   calibrate
f0 error after calibration          at most 3 %       0.45 %      0.56 %      0.21 %      0.69 %      0.64 %      calibrate
Calibration time after enable       at most 30 us     28.99 us    28.99 us    28.99 us    28.99 us    28.99 us    calibrate
Band-pass Q after calibration       3.4 to 4.6        3.64        3.66        3.89        3.97        3.95        calibrate
Band-pass current after done        at most 1 uA      0.352 uA    0.305 uA    0.435 uA    0.300 uA    0.444 uA    calibrate
Band-pass THD, 100 mVpp at f0       at most 2 %       0.15 %      0.18 %      0.24 %      0.12 %      0.67 %      thd
Supply power, calibrated            at most 0.7 mW    0.683 mW    0.560 mW    0.792 mW    0.997 mW    0.353 mW    calibrate
Worst phase margin                  at least 45 deg   49.6 deg    51.9 deg    48.1 deg    45.7 deg    56.3 deg    stability
Start-up settling after enable      at most 3 us      2.59 us     2.81 us     2.89 us     2.35 us     2.64 us     startup
f0 at code 0 (band-reject null)     below 1.94 MHz    1.331 MHz   1.074 MHz   1.646 MHz   1.077 MHz   1.603 MHz   tuning
f0 at code 63 (band-reject null)    above 2.06 MHz    2.624 MHz   2.136 MHz   3.221 MHz   2.114 MHz   3.144 MHz   tuning
==================================  ================  ==========  ==========  ==========  ==========  ==========  ============

The supply power is specified at tt only, and the other corners are given
for information. The limits on f0 at codes 0 and 63 are the project's own
(3 % of margin on each side of 2.000 MHz), as is the rise of f0 at every
code step checked, which holds at every corner. So is the limit on the
band-pass current after done, peak to peak from 0.3 to 1.8 us after done
with the input quiet: it is the tail of the calibration signal where the
filter has settled, and a filter left oscillating would carry several uA.

The following figures are specified at tt, in the same run.

==============================================  ================  ============  ====================================
Parameter                                       Limit             tt            Testbench
==============================================  ================  ============  ====================================
Low-pass offset current, sigma of 30 samples    at most 0.5 uA    0.450 uA      offset, at code 21
Worst f0 error after calibration, 10 samples    at most 4 %       1.18 %        calibrate, latch offset included
Band-pass Q after calibration, 10 samples       3.4 to 4.6        3.45 to 3.73  calibrate
Band-reject depth at its null, code 21          at least 20 dB    31.1 dB       notch (null at 1.895 MHz)
==============================================  ================  ============  ====================================

At cold_rclow the same 10 samples of the calibrate testbench give Q from
3.61 to 4.27 and f0 within 2.16 %. After done, the band-pass current of the
10 samples carries 0.329 to 0.368 uA peak to peak at tt and 0.392 to 0.488
uA at cold_rclow.

The model of the filter (veriloga/biquad.va) takes its parameters from block
runs of both DVCCTAs, the DAC and the bias at each corner, and from the
resistor segments, MIM units and wiring of the extracted core. The model bench
picks the code at which the model's band-reject null lies nearest 2.000 MHz
and runs the extracted top at the same code. Its figures, from signoff sim
signoff/biquad.toml model at the five corners on commit dfe3833 (the model
bench of the run above stopped on an include of the testbenches' fixture,
mended in commit 8942d9e), are given in the following table. The model's Q comes from the ring-down of
an input step, the top's from the -3 dB width of its band-pass response.

==================================  ================  ==========  ==========  ==========  ==========  ==========
Parameter                           Limit             tt          slow        fast        hot_lowv    cold_rclow
==================================  ================  ==========  ==========  ==========  ==========  ==========
Code (model f0 nearest 2.000 MHz)                     27          53          10          54          12
f0, model                                             2.004 MHz   1.996 MHz   1.998 MHz   2.006 MHz   2.011 MHz
f0, extracted top                                     2.018 MHz   2.014 MHz   2.009 MHz   2.014 MHz   2.023 MHz
f0, model against top               at most 3 %       0.69 %      0.86 %      0.57 %      0.40 %      0.57 %
Q, model                            3.4 to 4.6        3.63        3.67        3.82        4.05        3.71
Q, extracted top                                      3.67        3.73        3.87        4.11        3.95
Band-reject depth, model                              28.1 dB     24.3 dB     45.9 dB     18.4 dB     22.8 dB
Band-reject depth, extracted top                      38.5 dB     37.5 dB     25.1 dB     21.0 dB     15.3 dB
==================================  ================  ==========  ==========  ==========  ==========  ==========

Under 10 mismatch samples at tt (model_notch testbench, in the signoff run
on commit 10956b0) the
model's band-reject depth lies between 26.8 and 28.7 dB, against the stretch
aim of 40 dB, and its Q between 3.51 and 3.74.

The calibration controller meets its own checks (sar_bench, 0 failed checks
from three starts) and passes the reset test in Icarus with no unknown output
(sar_reset). Through the PDK's stock OpenROAD flow on sky130hd (sar_flow, slow
corner ss_n40C_1v60 and fast corner ff_n40C_1v95, 5 % derate) it keeps
47.9 ns of setup slack and 0.22 ns of hold slack, with no routing or DRC
violation.

5 Calibration
=============

The IP calibrates f0 once after en rises. While en is low the bias is off,
the controller is held in reset and nodes a and b of the filter are held at
vag. The reset is released through two flip-flops on clk_ref, and the
controller asserts cal at the fifth edge after that, 3.49 us after en, so
that nodes a and b are let go only after the start-up transient of the bias
and vag (start-up row, at most 3 us). The mux drives the filter input with a
40 mVpp square wave about vag made from clk_ref, and the band-pass current,
copied at ratio 4 into a 50 kOhm load, is AC-coupled into a StrongARM latch
that samples it at each rising edge of clk_ref. A sample above vag means that
f0 lies above the clock, and the trial bit is then cleared. The controller
waits 3 cycles and tests bits 5 to 0 for 8 cycles each, deciding each bit by
the majority of the samples of cycles 6, 7 and 8. Then cal falls, done rises
and the code is held until en falls. A low level on en at any time returns the IP
to reset, and the next rise of en starts a new calibration.

The calibration's figures are given in the following table. They come from
the calibrate testbench (transistors, extracted core, the controller in
Icarus through d_cosim) in the signoff run of signoff/biquad.toml on a clean
clone of commit 10956b0, with en raised 10 ns after a rising edge of clk_ref,
the phase that gives the longest time to done.

================================  ==========  ==========  ==========  ==========  ==========
Parameter                         tt          slow        fast        hot_lowv    cold_rclow
================================  ==========  ==========  ==========  ==========  ==========
Final code                        24          47          8           50          9
Locked                            yes         yes         yes         yes         yes
Done after enable                 28.99 us    28.99 us    28.99 us    28.99 us    28.99 us
f0 error after calibration        0.45 %      0.56 %      0.21 %      0.69 %      0.64 %
One code step in f0               1.16 %      0.76 %      1.85 %      0.72 %      1.79 %
================================  ==========  ==========  ==========  ==========  ==========

One code step moves f0 by about half the step in I_B2, 0.81 uA against
I_B2 = 0.81 uA (19 + code) at tt. The calibration locks when done is high, the code
lies from 1 to 62 and f0 is within two such steps of 2.000 MHz.

.. image:: calibration.png

The plot shows the code and the band-pass current against time during a
calibration at tt (calibration testbench of plots/biquad_plots.toml, through
`make plots PLOTS=response,f0_code,calibration` on commit dfe3833, with
changes to documents only in the working copy, transistors with the
extracted core). The band-pass current takes the start-up kick of the bias
and vag about 2 us after en, while nodes a and b are still held, and carries
the calibration signal from the release of the hold 3.49 us after en. The
code steps through 32, 16, 24, 28, 26 and 25 and ends at 24, and a 10 mV
input step at 34 us starts the ring-down from which f0 and Q are taken.

.. image:: tuning.png

f0 rises with the code at every corner, as a successive approximation needs,
and 2.000 MHz lies inside the range with margin at both ends. The plot gives
f0 (the band-reject null) of the extracted top against the code at the five
corners (f0_code testbench of plots/biquad_plots.toml, through `make
plots` on commit dfe3833).

The calibration was also run outside CI in the following cases (make
long-runs on commit db68199, before the DAC's cascode and the 8.5 um
detector lead, recorded in "Long runs on transistors" of that commit,
sections 2 and 5, and make model-runs, section 8 of the present page). With en dropped during calibration and raised 2 us later, the
calibration started again and ended locked 28.99 us after the second rise, at
tt (code 24) and at hot_lowv (code 50). A 20 mV step of vag during
calibration at tt left the final code at 24, the code without the step. On
the model, the controller reached the right code from seven starts whose
right codes were 0, 10, 20, 30, 40, 50 and 60, each with done at 28.99 us.

6 Q ranges
==========

qsel selects the ratio of I_B1 to I_B2 in four steps, and so sets Q. The
following table gives the band-pass Q (from the -3 dB width of out_bp) at tt
with the code held at 21, three steps below the code to which the extracted
core calibrates at tt, where the band-pass peak lies at 1.950 MHz (qsel
testbench of plots/biquad_plots.toml, transistors with the extracted core,
`signoff sim plots/biquad_plots.toml qsel --corner tt` on commit fd51b12,
whose circuit is that of db68199).

====  ==========
qsel  Q at tt
====  ==========
00    3.49
01    3.61
10    3.73
11    3.87
====  ==========

Each step raises Q by about 3.5 %, because OTA1's degeneration passes only
part of the step in I_B1 on to gm1. qsel = 01 is the setting for which every
figure of this datasheet is given.

7 Mismatch
==========

Mismatch moves f0 and Q after calibration. The following table gives the
calibrate testbench with 10 mismatch samples at each corner (make long-runs,
"Long runs on transistors" of commit db68199, section 6, transistors with the
extracted core). Those runs predate the DAC's cascode, whose two added
devices change the order of the draws, and have not been run on the present
circuit. On commit f8c56f0 the rows f0_mismatch (at tt) and q_mismatch (at tt
and cold_rclow) give the figures of section 4.

==========  =====  ============  ========================  ====  ============
Corner      Code   Sample codes  Worst f0 error, samples   Q     Sample Q
==========  =====  ============  ========================  ====  ============
tt          24     20 to 29      2.37 %                    3.65  3.48 to 3.82
slow        48     41 to 59      4.44 %                    3.68  3.55 to 5.04
fast        8      6 to 11       2.23 %                    3.89  3.72 to 4.12
hot_lowv    50     44 to 55      4.61 %                    3.98  3.94 to 4.83
cold_rclow  9      6 to 14       3.34 %                    3.95  3.56 to 4.47
==========  =====  ============  ========================  ====  ============

The specification sets f0 under mismatch at tt, where every sample stays
within 4 %. At the other corners the project holds each sample to the rows
f0_cal (3 %) and q_cal (3.4 to 4.6), and on commit db68199 five samples
missed them: the fifth
draw at slow (f0 4.44 % high, Q 5.04) and at hot_lowv (4.61 %, Q 4.83), the
eighth at slow (4.11 %) and two at cold_rclow (3.04 and 3.34 %). These misses
stand in the pending list of the project, and their cause is not yet traced
(section 11). The low-pass output offset has a sigma of 0.451 uA over 200
samples at tt ("Long runs on transistors" of commit db68199, section 7),
against 0.5 uA.

The release of the hold is checked on mismatch draws by make release-runs
(rows release_* of long_runs/biquad_long.toml, transistors with the
extracted core, outside CI). At code 32, the code at the release, x1 lies
-68.0 to +39.4 mV from vag over 40 draws at cold_rclow (``signoff sim
long_runs/biquad_long.toml release_op --corner cold_rclow --samples 40`` on
commit 5413864, extracted core). From a power-up, vdd ramped in 1 us and en raised 1.26 us later,
with the code held at 32 and the controller letting nodes a and b go 3.49 us
after en, the band-pass current of those 40 draws carries 0.30 to 0.48 uA
peak to peak over cycles 5 to 8 of bit 5 and 0.30 to 0.48 uA from 16 to 20
us after the start, which is the calibration signal alone (release
testbench, ``signoff sim long_runs/biquad_long.toml release --corner
cold_rclow --samples 40``). At tt,
slow, fast and hot_lowv, 10 draws each carry 0.69 to 0.85, 0.44 to 0.62,
0.37 to 0.43 and 0.42 to 0.50 uA over bit 5, the same as from 16 to 20 us,
which is the calibration signal at code 32 there (``signoff sim
long_runs/biquad_long.toml release --corner tt,slow,fast,hot_lowv --samples
10``). The
calibration from the same power-up on the first five draws at cold_rclow
ends 1.35 to 1.95 % from 2.000 MHz with Q from 3.91 to 4.27, and 0.45 to
0.49 uA after done (``signoff sim long_runs/biquad_long.toml calibrate_ramp
--corner cold_rclow --samples 5``, on commit dfe3833). The release runs ran
on the same controller before its commit was rebased onto the fixture's
mend: at cold_rclow on commit 10956b0 and at the other corners on commit
8b88740, each with the circuit and testbenches of dfe3833 (the rebase
changed only the fixture's include, the pending list, the Makefile and rows
of long_runs/biquad_long.toml). Before commit dfe3833 the hold was let go 1.49 us after en,
where the start-up of the bias and vag kicks the free filter 0.8 us later,
and draws 5 and 36 rang at 9.09 and 7.02 uA through bit 5; none kept
oscillating to 20 us ("Design notes", point 1.54).

8 Temperature drift after calibration
=====================================

The calibration runs once, after en rises, and the code is then held while the
die's temperature moves. The following table gives f0 (the band-pass peak)
and Q with the code of a calibration at one end of the temperature range held
at -40, 27 and 105 C, with the same process, supply and R and C (make
long-runs RUNS=drift, "Long runs on transistors", section 3, transistors
with the extracted core, commit f8c56f0). f0 is given as its departure from
2.000 MHz, so the calibration's own error is included.

===========================  =============  ====  =========  =========  =========  =======  =======  =======
Process, supply, R and C     Calibrated at  Code  f0 -40 C   f0 27 C    f0 105 C   Q -40 C  Q 27 C   Q 105 C
===========================  =============  ====  =========  =========  =========  =======  =======  =======
tt, 1.80 V                   -40 C          24    +0.21 %    +0.48 %    -0.62 %    3.59     3.64     3.73
tt, 1.80 V                   105 C          24    +0.21 %    +0.48 %    -0.62 %    3.59     3.64     3.73
ss, 1.62 V, high R and C     -40 C          47    -0.54 %    +0.07 %    -1.24 %    3.66     3.72     3.89
ss, 1.62 V, high R and C     105 C          50    +1.52 %    +2.17 %    +0.77 %    3.69     3.75     3.97
ss, 1.62 V, low R and C      -40 C          9     +0.59 %    +1.47 %    +0.81 %    3.94     3.87     3.89
ss, 1.62 V, low R and C      105 C          9     +0.59 %    +1.47 %    +0.81 %    3.94     3.87     3.89
ff, 1.98 V, low R and C      -40 C          7     +0.32 %    +0.11 %    -1.49 %    3.73     3.72     3.85
ff, 1.98 V, low R and C      105 C          8     +2.15 %    +1.91 %    +0.27 %    3.73     3.73     3.85
===========================  =============  ====  =========  =========  =========  =======  =======  =======

f0 stays within 2.17 % of 2.000 MHz and Q within 3.59 to 3.97 in all eight
cases. Those runs predate the controller's later release of the hold (commit
dfe3833). With it, the calibrations at the eight ends end at the same codes
(the signoff run on commit 10956b0 at slow, hot_lowv, cold_rclow and fast,
and ``signoff sim long_runs/biquad_long.toml calibrate --corner
tt_m40,tt_105,ss_1v62_105_rclow,ff_1v98_m40_rclow --samples 0`` on commit
10956b0 at the other four ends, extracted core), and the circuit that holds the code
is unchanged, so the table stands. The largest rise with the code held, +1.88 % from 105 to -40 C at ff,
1.98 V, low R and C, comes after the native cascode of the DAC holds its
units' drains at the drain level of their diode, and the 8.5 um lead of the
detector keeps the calibration at the low-R-and-C corners from ending at the
code above 2.000 MHz. Only these eight cases and the five sign-off corners
were run on this circuit; the crossings of the range were not run again.

9 Responses and distortion
==========================

The responses of the three outputs at tt are plotted below (response testbench
of plots/biquad_plots.toml through `make plots` on commit dfe3833,
transistors with the extracted core, code 21, three steps below the code to
which tt calibrates). The band-pass peak lies at 1.94 MHz and the
band-reject null at 1.895 MHz, read on the plot's grid of 0.6 % steps. The null lies below the pole because the
delay of OTA1 and node c in the damping loop acts as a negative capacitance at
node a, which raises the pole and leaves the null in place.

.. image:: response.png

Band-pass THD rises with the square of the input amplitude, as the plot from
the model shows (make model-runs, recorded with its commit in "Long runs on
transistors", section 8, the model at its typical values, a 2.000 MHz tone).
The model gives 0.050 % at 100 mVpp, where the transistors give the figure of
section 4, and 0.88 % at 400 mVpp. Its third harmonic dominates, at -66.0 dBc
for 100 mVpp.

.. image:: thd.png

10 Layout
=========

The filter core (both DVCCTAs, R1 to R3, the lead resistor, C1 and C2 and
the hold switches) is drawn in Magic from the PDK's device generators by
layout/biquad_core.tcl. It measures 1561 um by 175 um (273,054 um2), with
every pin on metal3 at its left or right edge. Input pairs and mirrors are
split into equal units and drawn in common centroid with dummies. C1 and C2
are 8 units each in one array with a ring of dummies. DRC is clean and LVS
matches 254 devices and 18 ports, from 344 drawn devices (signoff run of
signoff/biquad_core.toml on commit db68199). The core holds 8.41 pF of
extracted wiring capacitance, and every testbench
simulates the extracted core. "Layout of the filter core" gives the placement
and its exceptions. The other blocks (DAC, bias, vag buffer, mux and latch) are
schematics and are not drawn yet.

.. image:: biquad_core_layout.png

11 Open points
==============

The following points are open in this release and stand in the pending list
of the project with their reasons.

- Under mismatch, five of the 40 samples at slow, hot_lowv and cold_rclow
  calibrated 3.04 to 4.61 % off on commit db68199, and two of them reached
  a Q of 4.83 and 5.04 (section 7); those runs have not been repeated on
  the present circuit, whose two added DAC devices change the draws. The
  samples at tt meet the specification's rows.
- The filter has a lasting large-signal oscillation beside its operating
  point. At cold_rclow with the code held at 62, a 0.8 V burst at the input
  leaves a ring of 16 uA peak to peak, with and without mismatch; at the
  codes that the five corners calibrated to on commit db68199, the same
  burst dies out within 5 us (drift decks of signoff sim turned into
  transients by hand, extracted core, on f4ba575 at cold_rclow and on
  db68199 elsewhere; "Design notes", point 3.11). With the draws of a
  netlist whose DAC had eight more devices (commit f4ba575), the release of
  the hold 1.49 us after en threw one of ten samples at cold_rclow into it,
  and that sample calibrated to code 62. The hold is now let go 3.49 us
  after en, and no draw of make release-runs rings through bit 5 or keeps
  oscillating (section 7); the mismatch group of make long-runs, which
  calibrates 10 draws at each corner, has not been run with it.
- make crossings was last run on commit db68199, before the DAC's cascode
  and the 8.5 um detector lead, and the following four points come from
  it. At fs, 105 C with low R and C, the DAC's Q-range switch starves I_B1, and
  Q after calibration reads 11.46 at 1.62 V and 25.97 at 1.98 V, where the
  calibration does not lock.
- The X2 loop keeps 43.3 to 44.8 deg at four crossings at 105 C with high R
  and C, against 45 deg. At sf, 1.62 V, -40 C the vag buffer's margin could
  not be read, and start-up takes 4.68 and 5.47 us against 3 us.
- f0 at code 63 lies 1.5 % and 0.7 % above 2.000 MHz at ff and fs, 1.62 V,
  105 C, high R and C, against the project's 3 %.
- Some resistor groups of the core are not yet interleaved, and a few bias
  devices stand apart from the mirrors that they feed.
- The stretch row on the notch depth under mismatch (40 dB, model) is not
  met. Its figure is given in section 4.
- The latch's kick at its inputs is 37 to 46 % of the signal that it decides
  on, against the 7 % that the project set for it ("Long runs on
  transistors" of commit db68199, section 4; not run on the present
  circuit).
- Only the filter core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.
