* ==============================================================================
* fixture_loads.spice  Ground, reference, Q range and loads of the testbenches
* ==============================================================================
* Included after the vdd source of fixture.spice or fixture_ramp.spice.

vss    vss  0  0
vmid   mid  0  {vdd/2}

* ------------------------------------------------------------------------------
* PTAT reference into iref, 2 uA at 27 C
* ------------------------------------------------------------------------------
biref  vdd  iref  i = 2u * (temper + 273.15) / 300.15
riref  vdd  iref  10meg

* ------------------------------------------------------------------------------
* Q range, qsel = 01
* ------------------------------------------------------------------------------
vqsel0 qsel0 0 {vdd}
vqsel1 qsel1 0 0

* ------------------------------------------------------------------------------
* Demodulator inputs, 5 kOhm to mid-supply, with ammeters
* ------------------------------------------------------------------------------
vam_bp   out_bp  load_bp  0
vam_lp   out_lp  load_lp  0
vam_br   out_br  load_br  0
xload_bp load_bp mid vss sky130_fd_pr__res_high_po_0p35 l=4.06
xload_lp load_lp mid vss sky130_fd_pr__res_high_po_0p35 l=4.06
xload_br load_br mid vss sky130_fd_pr__res_high_po_0p35 l=4.06
