* The cells of bench en_drop
* biquad_core, extracted by Magic
.subckt biquad_core vdd vss
.ends biquad_core
