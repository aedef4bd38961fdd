* The cells of bench offset
* biquad_core, extracted by Magic
.subckt biquad_core vdd vss
.ends biquad_core
