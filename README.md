# bionic-biquad

bionic-biquad is a trans-admittance band-pass and notch filter on SKY130 for
the receive channel of an inductive proximity-sensor chip. It senses the
pickup coil's voltage at a high-impedance gate and delivers band-pass,
low-pass and band-reject currents to a current-mode demodulator. The pole
frequency is held at 2.000 MHz with a Q of 4 by a start-up calibration against
the chip's 2.000 MHz reference clock. The IP runs from one supply of 1.62 to
1.98 V over -40 to 105 C.

The filter is the DVCCTA biquad of Shankar and Singh, "High input impedance
trans-admittance mode biquad universal filter employing DVCCTAs and grounded
passive elements" (section 3): two DVCCTAs, two cap_mim_m3_1 capacitors and
three res_high_po resistors, every one of them returned to an on-chip analog
ground vag = vdd/2. With R1 = R2 = R,

    w0^2 = gm2 / (C1 C2 R3)        Q = w0 C1 / gm1        I_BP(f0) = Vin / R

## 1 Block diagram

```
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
```

The band-pass current of DVCCTA1 is copied at ratio 4 into a 50 kOhm load.
The latch samples it at each rising edge of clk_ref while the mux drives the
filter with a square wave made from the same clock. A sample above vag means
that f0 lies above the clock, and the controller clears the trial bit. The
DAC sets the tail current of OTA2 to I_B2 = 0.81 uA (19 + code) at tt, and the tail
of OTA1 follows at the ratio chosen by qsel, so Q tracks the tuning. Nodes a
and b of the filter are held at vag until the controller starts the
calibration, 3.49 us after en, once the start-up transient of the bias and
vag has passed.

## 2 Results

Every figure below comes from one whole `signoff run signoff/biquad.toml`, the
command that CI runs, on a clean clone of commit 10956b0, with KLU as
ngspice's solver. That commit holds the present circuit, controller and
configuration; it entered the history as commit dfe3833, after commit 8942d9e
had mended an include of the testbenches' fixture that had stopped its model
bench, so the model rows come from `signoff sim signoff/biquad.toml model`
at the five corners on commit dfe3833. The transistor rows simulate the extracted core
(layout/biquad_core.tcl, capacitance only) with the other leaf cells from
xschem, the top in SPICE and the controller in Icarus through d_cosim. The
model rows come from the Verilog-A model (veriloga/biquad.va), whose
parameters the model bench takes from block runs at each corner, against the
extracted top. The corners are
tt (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast (ff,
1.98 V, 105 C, low R and C), hot_lowv (ss, 1.62 V, 105 C, high R and C) and
cold_rclow (ss, 1.62 V, -40 C, low R and C). The calibrated codes were 24,
47, 8, 50 and 9. Every other row was met and the lock was compared and
passed; with the model rows unread, that run ended SIGNOFF FAIL. signoff/biquad_core.toml (DRC, LVS, extraction,
core_notch) was not run there: the drawn core is that of commit db68199,
where it ended SIGNOFF PASS, and CI runs it again.

The rows of the specification and of the project are listed in the following
table with the figure at each corner.

| Row | Limit | tt | slow | fast | hot_lowv | cold_rclow | Run |
|---|---|---|---|---|---|---|---|
| f0_cal, f0 error after calibration | at most 3 % | 0.45 % | 0.56 % | 0.21 % | 0.69 % | 0.64 % | calibrate |
| cal_time | at most 30 us | 28.99 us | 28.99 us | 28.99 us | 28.99 us | 28.99 us | calibrate |
| q_cal | 3.4 to 4.6 | 3.64 | 3.66 | 3.89 | 3.97 | 3.95 | calibrate |
| lp_offset, sigma of 30 samples | at most 0.5 uA | 0.450 uA | | | | | offset |
| f0_mismatch, worst of 10 samples | at most 4 % | 1.18 % | | | | | calibrate |
| q_mismatch (project), 10 samples | 3.4 to 4.6 | 3.45 to 3.73 | | | | 3.61 to 4.27 | calibrate |
| quiet_after_done (project), band-pass current 0.3 to 1.8 us after done | at most 1 uA | 0.352 uA | 0.305 uA | 0.435 uA | 0.300 uA | 0.444 uA | calibrate |
| quiet_mismatch (project), 10 samples | at most 1 uA | 0.329 to 0.368 uA | | | | 0.392 to 0.488 uA | calibrate |
| thd_bp | at most 2 % | 0.15 % | 0.18 % | 0.24 % | 0.12 % | 0.67 % | thd |
| power | at most 0.7 mW | 0.683 mW | | | | | calibrate |
| function, locked | 1 | 1 | 1 | 1 | 1 | 1 | calibrate |
| function_notch, code 21 | at least 20 dB | 31.1 dB | | | | | notch |
| stability, worst phase margin | at least 45 deg | 49.6 deg | 51.9 deg | 48.1 deg | 45.7 deg | 56.3 deg | stability |
| startup | at most 3 us | 2.59 us | 2.81 us | 2.89 us | 2.35 us | 2.64 us | startup |
| tuning_low (project), f0 at code 0 below 2 MHz | at least 3 % | 33.5 % | 46.3 % | 17.7 % | 46.2 % | 19.8 % | tuning |
| tuning_high (project), f0 at code 63 above 2 MHz | at least 3 % | 31.2 % | 6.8 % | 61.1 % | 5.7 % | 57.2 % | tuning |
| tuning_monotonic (project) | 1 | 1 | 1 | 1 | 1 | 1 | tuning |
| model_f0, model f0 against the extracted top | at most 3 % | 0.69 % | 0.86 % | 0.57 % | 0.40 % | 0.57 % | model |
| model_q (project), model Q at its own code | 3.4 to 4.6 | 3.63 | 3.67 | 3.82 | 4.05 | 3.71 | model |
| notch_depth (stretch), model, 10 samples | at least 40 dB | 26.8 to 28.7 dB | | | | | model_notch |
| logic_bench, failed checks | 0 | 0 | | | | | sar_bench |
| logic_reset, unknown outputs | 0 | 0 | | | | | sar_reset (Icarus) |
| logic_setup, slow and fast, 5 % derate | at least 0 ns | 47.9 ns | | | | | sar_flow |
| logic_hold, slow and fast, 5 % derate | at least 0 ns | 0.22 ns | | | | | sar_flow |
| logic_route, routing and DRC violations | 0 | 0 | | | | | sar_flow |

The four planted faults are each
caught by the check they aim at: R3's length slipped by a decimal point in
the core (tuning_high), DVCCTA2's Z source units at half width in its
schematic only (model_f0), cmp inverted in the controller (logic_bench), and
R1 strapped to x1 in the layout (LVS of signoff/biquad_core.toml); the
slipped R3 and the inverted cmp were caught in that run. There model_f0 gave
no value, so the DVCCTA2 fault could not be judged; it was caught in the
signoff run on commit f8c56f0, whose model bench and DVCCTA2 are the
present ones. The fourth was caught in the run of signoff/biquad_core.toml
on commit db68199, whose core is the present one. That run shared the
machine's 8 cores with the release runs, so its wall time does not stand
for CI's.

The calibration runs once, and its code is then held while the die's
temperature moves. Calibrated at one end of -40 to 105 C and read at -40, 27
and 105 C, f0 stays within 2.17 % of 2.000 MHz and Q within 3.59 to 3.97 in
all eight cases of make long-runs (tt at 1.80 V; ss at 1.62 V with high and
with low R and C; ff at 1.98 V with low R and C; doc/long_runs.rst, section
3, commit f8c56f0). The controller of commit dfe3833 lets the hold go later
and calibrates the eight ends of those cases to the same codes, so those
figures stand. Only that group of make long-runs was run on the present
circuit. Its other groups and make crossings were last run on commit
db68199, before the DAC's cascode and the 8.5 um detector lead (their pages
in that commit): there five of the mismatch samples at slow, hot_lowv and
cold_rclow and the latch's kick missed the project's checks, and so did 9 of
the 32 crossings: at fs, 105 C with low R and C the DAC's Q-range switch
starved I_B1 and Q after calibration read 11.46 and 25.97, the X2 loop kept
43.3 to 44.8 deg at four crossings, the vag buffer had no readable margin
and start-up took up to 5.47 us at sf, 1.62 V, -40 C, and the tuning margin
at code 63 fell to 0.7 %. These stand in signoff/pending, and so does a
lasting large-signal oscillation of the filter: a 0.8 V burst at code 62
starts it at cold_rclow, and on a netlist whose DAC had eight more devices
(commit f4ba575) the release of the hold, then 1.49 us after en, threw one
mismatch draw at cold_rclow into it ("Design notes", point 3.11). The hold is
now let go 3.49 us after en, after the start-up transient of the bias and
vag. `make release-runs` checks that release on mismatch draws: with the
controller of commit dfe3833 (transistors, extracted core, the runs named
in section 7 of the datasheet) the band-pass current of 40 draws at
cold_rclow, from a power-up
with the code held at 32, carries only the calibration signal through bit 5
and after it (0.30 to 0.48 uA peak to peak), and so does that of 10 draws
at each other corner (0.37 to 0.85 uA). Before that commit, with the
release at 1.49 us, two of the 40 draws at cold_rclow rang at 9.09 and 7.02
uA through bit 5, and none kept oscillating to 20 us.

The datasheet (doc/datasheet.rst) gives these figures with the plots. The
crossings of the range are recorded in doc/crossings.rst, and the long runs
on transistors and on the model in doc/long_runs.rst, each with the commit of
its runs.

## 3 Pins

The IP's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | enable, level-sensitive, must stay low while vdd ramps |
| clk_ref | in | 2.000 MHz reference clock, CMOS levels |
| in | in | coil voltage, biased at vag by the host |
| vag | out | analog ground, vdd/2, for the coil's bias |
| iref | in | 2 uA into the pin at 27 C, proportional to absolute temperature |
| qsel1, qsel0 | in, static | Q range, 01 gives Q = 4 |
| out_bp, out_lp, out_br | out | currents into the demodulator input, held near vdd/2 by it |
| done, code[5:0] | out | calibration done, tuning code |

## 4 Files

The project is laid out as follows.

| Folder | Content |
|---|---|
| xschem/ | leaf cells: biquad_dvccta1, biquad_dvccta2, biquad_dac, biquad_bias, biquad_vag, biquad_mux, biquad_latch |
| netlist/ | biquad_core and biquad_top in SPICE |
| layout/ | biquad_core drawn in Magic from the PDK's device generators |
| veriloga/ | biquad, the Verilog-A model of the filter, compiled by OpenVAF |
| rtl/ | biquad_sar, the calibration controller |
| flow/ | the controller's settings for the PDK's stock OpenROAD flow |
| bench/ | ngspice testbenches, the d_cosim wrapper of the controller, the model's block runs (bench/model), the controller's testbench decks, the long runs (bench/long) and the plot runs (bench/plots) |
| scripts/ | Tcl measurements (ring-down f0 and Q, THD, settling time), the model bench, the controller's testbench and flow script, the crossing runs, the long runs and the plots |
| tests/ | tcltest cases of the measurements and scripts; tests/cases holds inputs written for them, tests/faults the planted faults |
| signoff/ | sign-off configuration, the specification's locked limits and the pending list |
| crossings/ | configuration of the crossing runs, kept out of CI |
| long_runs/ | configuration of the long runs on transistors, kept out of CI |
| plots/ | configuration of the datasheet's plot runs, kept out of CI |
| doc/ | datasheet, design review table, design notes, crossing table, long-run record, the core's layout notes and the plots |

## 5 Use

The machine image carries ngspice, xschem, Icarus Verilog, Magic, Netgen,
OpenVAF, the OpenROAD flow scripts under $FLOW_HOME, Tcl with tcllib, the
sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`, which the
project needs and does not ship. Two commands do the rest on a fresh machine.

    make calibrate     # calibration at tt: prints f0, Q and the final code
    make test          # tcltest cases, then signoff run signoff/biquad.toml
    make layout        # core layout into build/layout, core schematic into build/core

`make calibrate` runs the calibrate testbench once at tt on the extracted
core, without mismatch samples, and ends with one line giving f0, Q and the
final code. `make test` is the test command
that CI runs through .ci/run, which also installs any missing tool from
Debian's packages and prints signoff/pending. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which lists every row and
part of the specification that is not met or not built yet, with its reason.

The crossings of the specified range are run outside CI, because they take
about seven CPU-hours. `make crossings` runs the calibrate, thd, stability,
startup and tuning testbenches at all 32 combinations of process (ss, ff, sf,
fs), supply, temperature and passives, JOBS (6) simulations at a time, and
writes the generated table doc/crossings.rst. BENCHES and CORNERS, as comma
lists, rerun a subset.

`make model-runs` runs the long cases on the model outside CI (band-pass
THD against amplitude, a long spectrum and calibration from seven starts) in
about 20 s, and writes section 8 of doc/long_runs.rst. `make plots` runs the
plot testbenches on transistors, about four minutes, and draws the
datasheet's plots into doc/ with gnuplot, which it installs from Debian's
gnuplot-nox where it is missing. `make sar-bench` and `make sar-flow` run the
controller's testbench around the model and its OpenROAD flow, as the
sign-off does.

`make release-runs` runs the rows release_* of long_runs/biquad_long.toml
outside CI, about eight CPU-hours: operating points at code 32 and the
power-up with the code held at 32 on 40 mismatch draws at cold_rclow, the
calibration from a power-up on the first five of them, and the power-up on
10 draws at each other corner. signoff prints each row's verdict, and the
runs stay in build/release.

`make long-runs` runs the long cases on transistors, also outside CI: en
dropped during calibration, a code held across the temperature range, the
latch's kick on its inputs, a vag step during calibration, 10 mismatch samples
of calibrate at each corner and 200 samples of the low-pass offset. It writes
the generated record doc/long_runs.rst. RUNS reruns a subset, and SAMPLES sets
a smaller sample count for a quick proof of the mismatch paths.
