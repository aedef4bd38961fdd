* ==============================================================================
* fixture_ramp.spice  The testbenches' fixture, with vdd ramped up in 1 us
* ==============================================================================
* A power-up from zero: every node starts discharged, as on the chip, rather
* than at the operating point that the disabled IP has with vdd already up.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd  0  pwl(0 0 1u {vdd})
.include $ROOT/bench/fixture_loads.spice
