* ==============================================================================
* fixture.spice  Supplies, reference and loads of the testbenches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
.include $ROOT/bench/fixture_loads.spice
