* The cells of bench calibrate
* biquad_core, extracted by Magic
.subckt biquad_core vdd vss
.ends biquad_core
