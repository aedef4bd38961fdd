* ==============================================================================
* sar_bench_filter.spice  Model, tuning law and latch of sar_bench
* ==============================================================================
* Needs .param r3_start and gm2_21 (gm2 at code 21) from the run's start.spice,
* and the nodes cal and code0 to code5 at levels of 0 and 1.8 V.

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Analog ground and reference clock
* ------------------------------------------------------------------------------
vvag   vag      0  0.9
vclk   clk_ref  0  pulse(0 {vdd} 0.25u 1n 1n 249n 500n)

* ------------------------------------------------------------------------------
* Calibration square, 40 mVpp about vag while cal is high
* ------------------------------------------------------------------------------
bsquare square  vag  v = 20m * (2 * v(clk_ref) / {vdd} - 1) * v(cal) / {vdd}
rsource square  in   1k
csource in      vag  1p

* ------------------------------------------------------------------------------
* Tuning DAC
* ------------------------------------------------------------------------------
* I_B2 = 0.9 uA (19 + code), and gm2 follows I_B2 to the power 0.72 (OTA2 near
* an inversion coefficient of 0.8). gm2_per_volt is fixed at 1 mS/V, so
* V(tune) in volts reads as gm2 in mS.
bcode  code_value 0  v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)
+                        + 16 * v(code4) + 32 * v(code5)) / {vdd}
btune  tune     vag  v = {gm2_21 / 1m} * pow((19 + v(code_value)) / 40, 0.72)

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
nfilter in vag out_bp out_lp out_br tune biquad_model
.model biquad_model biquad gm2_per_volt=1m r3={r3_start}

rload_bp out_bp  vag  5k
rload_lp out_lp  vag  5k
rload_br out_br  vag  5k

* ------------------------------------------------------------------------------
* Latch: sign of out_bp against vag at each rising edge of clk_ref
* ------------------------------------------------------------------------------
bsign  sign     0  v = v(out_bp) - v(vag)
asign  [sign] [sign_d] sign_adc
* The threshold sits 1 nV below zero. At rest out_bp equals vag only to
* rounding, and a threshold of exactly zero let the bridge toggle until the
* operating point gave up on analog and event alternations.
.model sign_adc adc_bridge in_low=-1n in_high=-1n rise_delay=1p fall_delay=1p

aclk   [clk_ref] [clk_d] clk_adc
.model clk_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alatch sign_d clk_d NULL NULL cmp_d NULL latch
.model latch d_dff clk_delay=5n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* Analog copy of cmp for the tables
acmp   [cmp_d] [cmp] cmp_dac
.model cmp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
