* ==============================================================================
* fixture_ramp.spice  The testbenches' fixture, with vdd ramped up in 1 us
* ==============================================================================
* A power-up from zero: every node starts discharged, as on the chip, rather
* than at the operating point that the disabled IP has with vdd already up.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd  0  pwl(0 0 1u {vdd})
* ngspice reads an .include beside the file that holds it, so the model
* bench's decks, which name this file by its full path, find it too.
.include fixture_loads.spice
