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
DAC sets the tail current of OTA2 to I_B2 = 0.75 uA (25 + code), and the tail
of OTA1 follows at the ratio chosen by qsel, so Q tracks the tuning. Nodes a
and b of the filter are held at vag until the controller starts the
calibration.

## 2 Results

Every figure below comes from the schematic netlists (leaf cells from xschem,
core and top in SPICE, the controller in Icarus through d_cosim) in the run
of `signoff run signoff/biquad.toml` that CI makes. Each row names its
testbench, which `signoff sim signoff/biquad.toml BENCH --corner CORNER`
runs alone. No figure comes from an extracted layout or from the
model, neither of which exists yet. The corners are tt (tt, 1.80 V, 27 C),
slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 105 C, low R
and C).

The rows of the specification are listed in the following table with the
figure at each corner. The calibrated codes were 18 (tt), 52 (slow) and 2
(fast).

| Row | Limit | tt | slow | fast | Met | Run |
|---|---|---|---|---|---|---|
| f0_cal, f0 error after calibration | at most 3 % | 0.04 % | 0.35 % | 0.08 % | on the schematic; the row asks for the extracted core, which is not drawn | calibrate |
| cal_time, calibration time | at most 30 us | 28.75 us | 28.75 us | 28.75 us | yes | calibrate |
| q_cal, band-pass Q | 3.4 to 4.6 | 3.95 | 4.02 | 4.18 | yes | calibrate |
| lp_offset, low-pass offset sigma, 30 samples | at most 0.5 uA | 0.19 uA | | | yes | offset --samples 30 |
| f0_mismatch, worst f0 error, 10 samples | at most 4 % | 0.82 % | | | yes | calibrate --samples 10 |
| thd_bp, band-pass THD at 100 mVpp | at most 2 % | 0.07 % | 0.33 % | 0.22 % | yes | thd |
| power, calibrated | at most 0.7 mW | 0.53 mW | | | yes | calibrate |
| function, locked after calibration | 1 | 1 | 1 | 1 | yes | calibrate |
| function_notch, band-reject depth, code 18 | at least 20 dB | 32.5 dB | (27.8 dB) | (34.0 dB) | yes, held at tt | notch |
| stability, worst phase margin | at least 45 deg | 52.5 deg | 69.0 deg | 53.8 deg | yes | stability |
| startup, settling after en | at most 3 us | 1.76 us | 2.65 us | 1.72 us | yes | startup |
| model_f0, model against extracted core | at most 3 % | | | | not built | model |
| notch_depth, stretch, model under mismatch | at least 40 dB | | | | not built | model_notch |
| logic_reset, unknown outputs after reset | 0 | 0 (100 checks, Icarus, no corners) | | | yes | sar_reset |
| logic_bench, logic_setup, logic_hold, logic_route | 0 failures, no negative slack, 0 violations | | | | not built | sar_bench, sar_flow |

Under mismatch at tt (10 samples) the calibrated Q spread from 3.75 to 4.64.
The Q row holds at the three corners without mismatch, and no row judges Q
under mismatch, but the spread is wider than the design budget.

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
| scripts/ | Tcl measurements (ring-down f0 and Q, THD, settling time) |
| tests/ | tcltest cases of the measurements; tests/cases holds inputs written for them |
| signoff/ | sign-off configuration, the specification's locked limits and the pending list |
| doc/ | design review table, design notes and the core's layout |

## 5 Use

The machine image carries ngspice, xschem, Icarus Verilog, Tcl with tcllib,
the sky130A PDK under $PDK_ROOT and the sign-off tool `signoff`, which the
project needs and does not ship. Two commands do the rest on a fresh machine.

    make calibrate     # calibration at tt: prints f0, Q and the final code
    make test          # tcltest cases, then signoff run signoff/biquad.toml
    make layout        # core layout into build/layout, core schematic into build/core

`make calibrate` prints f0 (f0_mhz), its error from 2.000 MHz, Q and the code
among the figures of the calibrate testbench. `make test` is the test command
that CI runs through .ci/run, which also installs any missing tool from
Debian's packages and prints signoff/pending. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which lists every row and
part of the specification that is not met or not built yet, with its reason.
