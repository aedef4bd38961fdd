* ==============================================================================
* fixture.spice  Supplies, reference and loads of the testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
* ngspice reads an .include beside the file that holds it, so the model
* bench's decks, which name this file by its full path, find it too.
.include fixture_loads.spice
