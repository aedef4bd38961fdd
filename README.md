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
DAC sets the tail current of OTA2 to I_B2 = 0.9 uA (19 + code), and the tail
of OTA1 follows at the ratio chosen by qsel, so Q tracks the tuning. Nodes a
and b of the filter are held at vag until the controller starts the
calibration.

## 2 Results

Every figure below comes from the extracted core (layout/biquad_core.tcl,
capacitance only) with the other leaf cells from xschem, the top in SPICE and
the controller in Icarus through d_cosim, in the whole `signoff run
signoff/biquad.toml` of the CI run on a fresh clone of commit 0364418, with
KLU as ngspice's solver. No figure comes from the model, which is not built
yet. The corners are tt (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast (ff, 1.98 V,
105 C, low R and C), hot_lowv (ss, 1.62 V, 105 C, high R and C) and
cold_rclow (ss, 1.62 V, -40 C, low R and C). The calibrated codes were 22,
49, 7, 44 and 12.

The rows of the specification and of the project are listed in the following
table with the figure at each corner.

| Row | Limit | tt | slow | fast | hot_lowv | cold_rclow | Run |
|---|---|---|---|---|---|---|---|
| f0_cal, f0 error after calibration | at most 3 % | 0.59 % | 0.43 % | 0.21 % | 0.88 % | 1.43 % | calibrate |
| cal_time | at most 30 us | 28.99 us | 28.99 us | 28.99 us | 28.99 us | 28.99 us | calibrate |
| q_cal | 3.4 to 4.6 | 3.86 | 3.91 | 4.08 | 4.08 | 4.41 | calibrate |
| lp_offset, sigma of 30 samples | at most 0.5 uA | 0.408 uA | | | | | offset |
| f0_mismatch, worst of 10 samples | at most 4 % | 0.67 % | | | | | calibrate |
| q_mismatch (project), 10 samples | 3.4 to 4.6 | 3.69 to 4.17 | | | | | calibrate |
| thd_bp | at most 2 % | 0.21 % | 0.16 % | 0.35 % | 0.42 % | 1.16 % | thd |
| power | at most 0.7 mW | 0.655 mW | | | | | calibrate |
| function, locked | 1 | 1 | 1 | 1 | 1 | 1 | calibrate |
| function_notch | at least 20 dB | 41.2 dB | | | | | notch |
| stability, worst phase margin | at least 45 deg | 51.9 deg | 52.5 deg | 50.3 deg | 48.0 deg | 58.3 deg | stability |
| startup | at most 3 us | 1.47 us | 2.57 us | 1.34 us | 1.81 us | 2.53 us | startup |
| tuning_low (project), f0 at code 0 below 2 MHz | at least 3 % | 30.7 % | 45.2 % | 16.2 % | 42.2 % | 22.2 % | tuning |
| tuning_high (project), f0 at code 63 above 2 MHz | at least 3 % | 29.3 % | 4.0 % | 57.0 % | 6.9 % | 45.9 % | tuning |
| tuning_monotonic (project) | 1 | 1 | 1 | 1 | 1 | 1 | tuning |
| model_f0, notch_depth, logic_bench, logic_setup, logic_hold, logic_route | | | | | | | not built |
| logic_reset | 0 | 0 | | | | | sar_reset (Icarus) |

The extracted core
lowers f0 at a given code, so the tuning margin at code 63 is thin at slow.
The crossings of the range are recorded in doc/crossings.rst, from the run of
make crossings on commit 83331fc with the extracted core: every row held at
all 16 crossings. The thinnest figures there are the tuning margin at code 63,
3.8 % at ff, 1.62 V, -40 C with high R and C (limit 3 %), and the phase margin,
45.6 deg at ff, 1.62 V, 105 C with high R and C (limit 45 deg).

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
| rtl/ | biquad_sar, the calibration controller |
| bench/ | ngspice testbenches and the d_cosim wrapper of the controller |
| scripts/ | Tcl measurements (ring-down f0 and Q, THD, settling time) and the crossing runs |
| tests/ | tcltest cases of the measurements; tests/cases holds inputs written for them |
| signoff/ | sign-off configuration, the specification's locked limits and the pending list |
| crossings/ | configuration of the crossing runs, kept out of CI |
| doc/ | design review table, design notes, crossing table and the core's layout |

## 5 Use

The machine image carries ngspice, xschem, Icarus Verilog, Tcl with tcllib,
the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`, which the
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
about three and a half CPU-hours. `make crossings` runs the calibrate, thd, stability,
startup and tuning testbenches at all 16 combinations of process (ss, ff),
supply, temperature and passives, JOBS (6) simulations at a time, and writes
the generated table doc/crossings.rst. BENCHES and CORNERS, as comma lists,
rerun a subset.
