* bionic-biquad model: block runs of both DVCCTAs, the DAC and the bias
* ==============================================================================
* blocks.sp  DVCCTAs, DAC and bias with their core loads
* ==============================================================================
* The model bench writes the header, the cells, the core's resistor networks
* and capacitor units and the code sweep around this deck.

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vss    vss  0  0
vmid   mid  0  {vdd/2}
ven    en   0  {vdd}
biref  vdd  iref  i = 2u * (temper + 273.15) / 300.15
riref  vdd  iref  10meg
vqsel0 qsel0 0 {vdd}
vqsel1 qsel1 0 0

* ------------------------------------------------------------------------------
* Bias and DAC
* ------------------------------------------------------------------------------
* vag is a source here, so that the test currents returned to it leave the
* ports' reference still. The vag block only loads its bias output.
vvag   vag  0  {vdd/2}
xbias  vdd vss iref en ib_dac ib_dva1 ib_dva2 ib_vag ib_lat biquad_bias
xvag   vdd vss en ib_vag vagb vagb                         biquad_vag
xdac   vdd vss ib_dac code0 code1 code2 code3 code4 code5
+      qsel0 qsel1 en ib1d ib2d                            biquad_dac
vamib1 ib1d ib1 0
vamib2 ib2d ib2 0
* code bits from one swept level, so that a DC sweep steps through the codes
vcode  code  0  0
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bcode5 code5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
* latch bias into the latch's own diode
xlatd  ib_lat ib_lat vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* DVCCTA1: Y1 driven, Y2 at vag, X into R2, Z and O held at vag
* ------------------------------------------------------------------------------
xd1    vdd vss vag ib_dva1 ib1 y11 vag x1 x1 z1 o1 zc1 oc1 ocal1 biquad_dvccta1
vy11   y11  vag  dc 0 ac 0
vamx1  x1   x1r  0
xr2    x1r  vag  vss  sky130_fd_pr__res_high_po_0p69  L=167.89
ix1    vag  x1   dc 0 ac 0
vz1    z1   vag  dc 0 ac 0
vo1    o1   vag  dc 0 ac 0

* copies into the demodulator and detector loads
vambr  zc1   lbr  0
vambp  oc1   lbp  0
xlbr   lbr   mid  vss  sky130_fd_pr__res_high_po_0p35  L=4.06
xlbp   lbp   mid  vss  sky130_fd_pr__res_high_po_0p35  L=4.06
xlcal  ocal1 vag  vss  sky130_fd_pr__res_high_po_0p35  L=49.28

* ------------------------------------------------------------------------------
* DVCCTA2: Y1 driven, Y2 at vag, X into R3, Z and O held at vag
* ------------------------------------------------------------------------------
xd2    vdd vss vag ib_dva2 ib2 y12 vag x2 x2 z2 o2 oc2 biquad_dvccta2
vy12   y12  vag  dc 0 ac 0
vamx2  x2   x2r  0
xr3    x2r  vag  vss  sky130_fd_pr__res_high_po_0p69  L=68.53
ix2    vag  x2   dc 0 ac 0
vz2    z2   vag  dc 0 ac 0
vo2    o2   vag  dc 0 ac 0

vamlp  oc2   llp  0
xllp   llp   mid  vss  sky130_fd_pr__res_high_po_0p35  L=4.06
