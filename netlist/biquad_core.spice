* ==============================================================================
* biquad_core.spice  Filter core, two DVCCTAs and grounded R and C
* ==============================================================================
.subckt biquad_core vdd vss vag bias1 bias2 ib1 ib2 fin out_bp out_lp out_br ocal
+ x1 xs1 x2 xs2 cal done

* ------------------------------------------------------------------------------
* Active elements
* ------------------------------------------------------------------------------
* ports: vdd vss vag bias ibias y1 y2 x xs z o zc oc ocal
xd1     vdd vss vag bias1 ib1 c fin x1 xs1 a c out_br out_bp ocal  biquad_dvccta1
* ports: vdd vss vag bias ibias y1 y2 x xs z o oc
xd2     vdd vss vag bias2 ib2 a vag x2 xs2 b a out_lp             biquad_dvccta2

* ------------------------------------------------------------------------------
* Resistors
* ------------------------------------------------------------------------------
xr1     c    vag  vss  sky130_fd_pr__res_high_po_0p69  L=167.89  $ 79.6 kOhm, equal to R2 so Q = w0 C1/gm1
xr2     x1   vag  vss  sky130_fd_pr__res_high_po_0p69  L=167.89  $ 79.6 kOhm, w0 C R2 = 8 halves the swing at node a
xr3     x2   vag  vss  sky130_fd_pr__res_high_po_0p69  L=68.53   $ 32.8 kOhm, w0 C R3 = 3.3 puts 2 MHz near code 20

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
xc1     a    vag       sky130_fd_pr__cap_mim_m3_1      W=63.1 L=63.1 MF=1  $ 8.0 pF, 4000 um2
xc2     b    lead      sky130_fd_pr__cap_mim_m3_1      W=63.1 L=63.1 MF=1  $ 8.0 pF, 4000 um2

* Lead for the loop's excess delay
* C2 returns to vag through 400 Ohm, a lead of about 3.2 ns against the delay of
* X2 and OTA2 in the drawn core, which would otherwise raise Q and fill the
* notch. Its value centres Q after calibration between tt and cold_rclow, where
* mismatch samples spread it most. The lead is made of two 800 Ohm segments in parallel, because a single
* 5.73 um segment shorter than about 11 um gave a false loop-gain bump near
* 300 MHz in the vag buffer's stability run at the fast corner.
xrz1    lead vag  vss  sky130_fd_pr__res_high_po_5p73  L=13.05   $ 800 Ohm
xrz2    lead vag  vss  sky130_fd_pr__res_high_po_5p73  L=13.05   $ 800 Ohm

* ------------------------------------------------------------------------------
* Integrator hold
* ------------------------------------------------------------------------------
* Nodes a and b are tied to vag until calibration starts (hold = cal nor done).
* While the bias and the DAC come up in their own time, the Z outputs would
* otherwise charge C1 and C2 towards a rail, and the filter would start with
* a large swing that outlasts the controller's first wait.
xhp1    hold_p  cal   vdd     vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nor pull-up, minimum
xhp2    hold    done  hold_p  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn1    hold    cal   vss     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhn2    hold    done  vss     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhip    hold_b  hold  vdd     vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhin    hold_b  hold  vss     vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Transmission gates: lvt devices still conduct at vag = 0.81 V, ss, -40 C
xsan    a  hold    vag  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kOhm, 8 pF settles in tens of ns
xsap    a  hold_b  vag  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn    b  hold    vag  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp    b  hold_b  vag  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends biquad_core
