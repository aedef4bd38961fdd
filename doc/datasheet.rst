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
high R and C) and cold_rclow (ss, 1.62 V, -40 C, low R and C). The 16
crossings of process, supply, temperature and passives between them were
run outside CI (make crossings on commit 06b5dd6) and held every row but
one phase margin, which section 11 names.

Every figure in the following table comes from transistors, with the filter
core extracted from its layout (capacitance only), the other blocks from
their schematics and the controller in Icarus through d_cosim, in the
signoff run of signoff/biquad.toml on a clean clone of commit 06b5dd6. qsel is 01.

==================================  ================  ==========  ==========  ==========  ==========  ==========  ============
Parameter                           Limit             tt          slow        fast        hot_lowv    cold_rclow  Testbench
==================================  ================  ==========  ==========  ==========  ==========  ==========  ============
Calibrated code                                       21          49          7           45          12          calibrate
f0 after calibration (ring-down)                      1.989 MHz   1.986 MHz   2.005 MHz   2.026 MHz   2.028 MHz   calibrate
f0 error after calibration          at most 3 %       0.54 %      0.72 %      0.26 %      1.30 %      1.38 %      calibrate
Calibration time after enable       at most 30 us     28.99 us    28.99 us    28.99 us    28.99 us    28.99 us    calibrate
Band-pass Q after calibration       3.4 to 4.6        3.65        3.73        3.91        4.24        4.03        calibrate
Band-pass THD, 100 mVpp at f0       at most 2 %       0.18 %      0.19 %      0.33 %      0.51 %      0.62 %      thd
Supply power, calibrated            at most 0.7 mW    0.655 mW    0.619 mW    0.728 mW    0.960 mW    0.376 mW    calibrate
Worst phase margin                  at least 45 deg   50.4 deg    49.9 deg    49.0 deg    47.1 deg    54.8 deg    stability
Start-up settling after enable      at most 3 us      1.99 us     2.56 us     1.55 us     1.81 us     2.49 us     startup
f0 at code 0 (band-reject null)     below 1.94 MHz    1.374 MHz   1.089 MHz   1.662 MHz   1.147 MHz   1.540 MHz   tuning
f0 at code 63 (band-reject null)    above 2.06 MHz    2.568 MHz   2.066 MHz   3.116 MHz   2.109 MHz   2.891 MHz   tuning
==================================  ================  ==========  ==========  ==========  ==========  ==========  ============

The supply power is specified at tt only, and the other corners are given
for information. The limits on f0 at codes 0 and 63 are the project's own
(3 % of margin on each side of 2.000 MHz), as is the rise of f0 at every
code step checked, which holds at every corner.

The following figures are specified at tt, in the same run.

==============================================  ================  ============  ====================================
Parameter                                       Limit             tt            Testbench
==============================================  ================  ============  ====================================
Low-pass offset current, sigma of 30 samples    at most 0.5 uA    0.377 uA      offset, at code 21
Worst f0 error after calibration, 10 samples    at most 4 %       1.88 %        calibrate, latch offset included
Band-pass Q after calibration, 10 samples       3.4 to 4.6        3.42 to 3.84  calibrate
Band-reject depth at its null, code 21          at least 20 dB    31.4 dB       notch (null at 1.905 MHz)
==============================================  ================  ============  ====================================

At cold_rclow the same 10 samples of the calibrate testbench give Q from
3.54 to 4.46 and f0 within 1.55 %.

The model of the filter (veriloga/biquad.va) takes its parameters from block
runs of both DVCCTAs, the DAC and the bias at each corner, and from the
resistor segments, MIM units and wiring of the extracted core. The model bench
picks the code at which the model's band-reject null lies nearest 2.000 MHz
and runs the extracted top at the same code. Its figures, from the same run,
are given in the following table. The model's Q comes from the ring-down of
an input step, the top's from the -3 dB width of its band-pass response.

==================================  ================  ==========  ==========  ==========  ==========  ==========
Parameter                           Limit             tt          slow        fast        hot_lowv    cold_rclow
==================================  ================  ==========  ==========  ==========  ==========  ==========
Code (model f0 nearest 2.000 MHz)                     26          58          10          51          15
f0, model                                             1.998 MHz   2.000 MHz   2.003 MHz   1.998 MHz   1.993 MHz
f0, extracted top                                     2.009 MHz   2.014 MHz   2.014 MHz   2.005 MHz   2.009 MHz
f0, model against top               at most 3 %       0.57 %      0.69 %      0.52 %      0.35 %      0.80 %
Q, model                            3.4 to 4.6        3.71        3.83        3.83        4.71        3.89
Q, extracted top                                      3.65        3.82        3.85        4.85        4.00
Band-reject depth, model                              27.4 dB     22.4 dB     49.6 dB     16.7 dB     24.0 dB
Band-reject depth, extracted top                      31.2 dB     23.5 dB     31.7 dB     16.6 dB     19.1 dB
==================================  ================  ==========  ==========  ==========  ==========  ==========

Under 10 mismatch samples at tt (model_notch testbench, same run) the
model's band-reject depth lies between 25.6 and 29.5 dB, against the stretch
aim of 40 dB, and its Q between 3.57 and 3.84.

The calibration controller meets its own checks (sar_bench, 0 failed checks
from three starts) and passes the reset test in Icarus with no unknown output
(sar_reset). Through the PDK's stock OpenROAD flow on sky130hd (sar_flow, slow
corner ss_n40C_1v60 and fast corner ff_n40C_1v95, 5 % derate) it keeps
47.9 ns of setup slack and 0.24 ns of hold slack, with no routing or DRC
violation.

5 Calibration
=============

The IP calibrates f0 once after en rises. While en is low the bias is off,
the controller is held in reset and nodes a and b of the filter are held at
vag. The reset is released through two flip-flops on clk_ref, and the
controller then asserts cal. The mux drives the filter input with a 40 mVpp
square wave about vag made from clk_ref, and the band-pass current, copied at
ratio 4 into a 50 kOhm load, is AC-coupled into a StrongARM latch that
samples it at each rising edge of clk_ref. A sample above vag means that f0
lies above the clock, and the trial bit is then cleared. The controller waits
7 cycles and tests bits 5 to 0 for 8 cycles each, deciding each bit by the
majority of the samples of cycles 6, 7 and 8. Then cal falls, done rises and
the code is held until en falls. A low level on en at any time returns the IP
to reset, and the next rise of en starts a new calibration.

The calibration's figures are given in the following table. They come from
the calibrate testbench (transistors, extracted core, the controller in
Icarus through d_cosim) in the signoff run of signoff/biquad.toml on a clean
clone of commit 06b5dd6, with en raised 10 ns after a rising edge of clk_ref, the
phase that gives the longest time to done.

================================  ==========  ==========  ==========  ==========  ==========
Parameter                         tt          slow        fast        hot_lowv    cold_rclow
================================  ==========  ==========  ==========  ==========  ==========
Final code                        21          49          7           45          12
Locked                            yes         yes         yes         yes         yes
Done after enable                 28.99 us    28.99 us    28.99 us    28.99 us    28.99 us
f0 error after calibration        0.54 %      0.72 %      0.26 %      1.30 %      1.38 %
One code step in f0               1.25 %      0.74 %      1.92 %      0.78 %      1.61 %
================================  ==========  ==========  ==========  ==========  ==========

One code step moves f0 by at most half the step in I_B2, 0.9 uA against
I_B2 = 0.9 uA (19 + code). The calibration locks when done is high, the code
lies from 1 to 62 and f0 is within two such steps of 2.000 MHz.

.. image:: calibration.png

The plot shows the code and the band-pass current against time during a
calibration at tt (calibration testbench of plots/biquad_plots.toml, through
`make plots` on commit 06b5dd6, transistors with the extracted core). The code steps through
32, 16, 24, 20, 22 and 21, and a 10 mV input step at 34 us starts the
ring-down from which f0 and Q are taken.

.. image:: tuning.png

f0 rises with the code at every corner, as a successive approximation needs,
and 2.000 MHz lies inside the range with margin at both ends. The plot gives
f0 (the band-reject null) of the extracted top against the code at the five
corners (f0_code testbench of plots/biquad_plots.toml, through `make
plots` on commit 06b5dd6).

The calibration was also run outside CI in the following cases (make
long-runs and make model-runs, recorded in "Long runs on transistors",
sections 2, 5 and 8). With en dropped during calibration and raised 2 us later, the
calibration started again and ended locked 28.99 us after the second rise, at
tt (code 21) and at hot_lowv (code 45). A 20 mV step of vag during
calibration at tt left the final code at 21, the code without the step. On
the model, the controller reached the right code from seven starts whose
right codes were 0, 10, 20, 30, 40, 50 and 60, each with done at 28.99 us.

6 Q ranges
==========

qsel selects the ratio of I_B1 to I_B2 in four steps, and so sets Q. The
following table gives the band-pass Q (from the -3 dB width of out_bp) at tt
with the code held at 21, the code to which the extracted core calibrates
at tt (qsel testbench of plots/biquad_plots.toml, transistors with the
extracted core, `signoff sim plots/biquad_plots.toml qsel --corner tt` on
commit 06b5dd6).

====  ==========
qsel  Q at tt
====  ==========
00    3.50
01    3.65
10    3.81
11    3.99
====  ==========

Each step raises Q by about 4.5 %, because OTA1's degeneration passes only
part of the step in I_B1 on to gm1. qsel = 01 is the setting for which every
figure of this datasheet is given.

7 Mismatch
==========

Mismatch moves f0 and Q after calibration. The following table gives the
calibrate testbench with 10 mismatch samples at each corner (make long-runs,
"Long runs on transistors", section 6, transistors with the extracted core,
commit 06b5dd6). The rows f0_mismatch (at tt) and q_mismatch (at tt and
cold_rclow) hold the same samples in CI.

==========  =====  ============  ========================  ====  ============
Corner      Code   Sample codes  Worst f0 error, samples   Q     Sample Q
==========  =====  ============  ========================  ====  ============
tt          21     17 to 24      1.88 %                    3.65  3.42 to 3.84
slow        49     41 to 57      1.87 %                    3.73  3.54 to 3.90
fast        7      4 to 9        1.30 %                    3.91  3.60 to 4.20
hot_lowv    45     40 to 47      2.17 %                    4.24  4.08 to 4.36
cold_rclow  12     8 to 16       1.55 %                    4.03  3.54 to 4.46
==========  =====  ============  ========================  ====  ============

Every sample stays within 3 % in f0 and within 3.4 to 4.6 in Q. The low-pass
output offset has a sigma of 0.430 uA over 200 samples at tt ("Long runs on transistors",
section 7), against 0.5 uA.

8 Temperature drift after calibration
=====================================

The calibration does not follow temperature afterwards. The following table
gives f0 (the band-reject null) with the code held from a calibration at one
end of the temperature range, at typical process and 1.80 V (make long-runs,
"Long runs on transistors", section 3, transistors with the extracted core,
commit 06b5dd6).

=============  =======  ====  ===============  ===============  =========  ===========
Calibrated at  Held at  Code  f0 at cal (MHz)  f0 held (MHz)    Drift (%)  Drift (%/K)
=============  =======  ====  ===============  ===============  =========  ===========
-40 C          105 C    25    1.9151           1.9949           +4.17      +0.0288
105 C          -40 C    21    1.9151           1.8368           -4.09      +0.0282
=============  =======  ====  ===============  ===============  =========  ===========

The null is read on the AC grid of the run, 400 points a decade (0.58 %
apart), so each f0 carries up to 0.3 % of reading error. f0 rises by about
0.029 %/K with the code held, so a change of 25 K moves f0
by about 0.7 %. The IP must be calibrated again (en low, then high) after the
die temperature has changed by more than 25 K since the last calibration, so
that the drift stays within a quarter of the 3 % that f0 may err after
calibration. Note that the sign of the drift is the opposite of the -0.026 %/K
that R3's coefficient alone would give, and its cause has not been traced.

9 Responses and distortion
==========================

The responses of the three outputs at tt are plotted below (response testbench
of plots/biquad_plots.toml through `make plots` on commit 06b5dd6, transistors
with the extracted core, code 21). The band-pass peak lies at 1.995 MHz and
the band-reject null at 1.905 MHz. The null lies below the pole because the
delay of OTA1 and node c in the damping loop acts as a negative capacitance at
node a, which raises the pole and leaves the null in place.

.. image:: response.png

Band-pass THD rises with the square of the input amplitude, as the plot from
the model shows (make model-runs, recorded with its commit in "Long runs on
transistors", section 8, the model at its typical values, a 2.000 MHz tone).
The model gives 0.118 % at 100 mVpp, where the transistors give the figure of
section 4, and 2.1 % at 400 mVpp. Its third harmonic dominates, at -58.6 dBc
for 100 mVpp in a spectrum of 512 periods.

.. image:: thd.png

10 Layout
=========

The filter core (both DVCCTAs, R1 to R3, the lead resistor, C1 and C2 and
the hold switches) is drawn in Magic from the PDK's device generators by
layout/biquad_core.tcl. It measures 1408 um by 172 um (242,122 um2), with
every pin on metal3 at its left or right edge. Input pairs and mirrors are
split into equal units and drawn in common centroid with dummies. C1 and C2
are 8 units each in one array with a ring of dummies. DRC is clean and LVS
matches 246 devices and 18 ports (signoff run of signoff/biquad_core.toml).
The core holds 7.61 pF of extracted wiring capacitance, and every testbench
simulates the extracted core. "Layout of the filter core" gives the placement
and its exceptions. The other blocks (DAC, bias, vag buffer, mux and latch) are
schematics and are not drawn yet.

.. image:: biquad_core_layout.png

11 Open points
==============

The following points are open in this release and stand in the pending list
of the project with their reasons.

- The project's row on the model's Q (3.4 to 4.6 at the code where the
  model's band-reject null lies nearest 2.000 MHz) reads 4.71 at hot_lowv.
  The extracted top gives 4.85 at that code, six steps above its calibrated
  code, so the figure describes the circuit, not an error of the model.
- At the crossing ff, 1.62 V, 105 C with high R and C the X2 loop keeps
  44.6 deg of phase margin against 45 deg.
- Some resistor groups of the core are not yet interleaved, and a few bias
  devices stand apart from the mirrors that they feed.
- The stretch row on the notch depth under mismatch (40 dB, model) is not
  met. Its figure is given in section 4.
- The latch's kick at its inputs is 25 to 40 % of the signal that it decides
  on, against the 7 % that the project set for it, although f0 after
  calibration meets its rows at every corner and under mismatch.
- Only the filter core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.
