* ==============================================================================
* model_filter.spice  Biquad model with tone, tuning and loads
* ==============================================================================
* Needs .param amplitude (peak volts of the tone) from the run's start.spice.

vvag   vag   0    0.9

* ------------------------------------------------------------------------------
* Tone through the coil
* ------------------------------------------------------------------------------
vcoil  coil  vag  sin(0 {amplitude} 2meg)
rcoil  coil  in   1k

* ------------------------------------------------------------------------------
* Model at its typical values, at the code nearest 2.000 MHz
* ------------------------------------------------------------------------------
vtune   tune  vag  0.4097
nfilter in vag out_bp out_lp out_br tune biquad_model
.model biquad_model biquad gm2_per_volt=1m

* ------------------------------------------------------------------------------
* Demodulator loads with ammeters
* ------------------------------------------------------------------------------
vam_bp   out_bp  load_bp  0
vam_lp   out_lp  load_lp  0
vam_br   out_br  load_br  0
rload_bp load_bp vag      5k
rload_lp load_lp vag      5k
rload_br load_br vag      5k
