v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_bias.sch  Enable-gated PTAT bias current outputs
====================================================} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=iref}
C {ipin.sym} -380 -360 0 0 {name=p4 lab=en}
C {opin.sym} -380 -320 0 0 {name=p5 lab=ib_dac}
C {opin.sym} -380 -280 0 0 {name=p6 lab=ib_dva1}
C {opin.sym} -380 -240 0 0 {name=p7 lab=ib_dva2}
C {opin.sym} -380 -200 0 0 {name=p8 lab=ib_vag}
C {opin.sym} -380 -160 0 0 {name=p9 lab=ib_lat}
T {NMOS diode and copy
------------------------------------} -60 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=nin}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=vss}
T {unit 1 uA, L = 4 for matching} 110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 120 0 0 {name=MN2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l5 lab=nin}
C {lab_pin.sym} 500 120 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 540 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 120 0 1 {name=l8 lab=vss}
T {unit 1 uA, L = 4 for matching} 630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 120 0 0 {name=MNC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 1020 120 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 1060 150 0 1 {name=l11 lab=nin}
C {lab_pin.sym} 1060 120 0 1 {name=l12 lab=vss}
T {self-cascode top, low VT and 4 x W keep the units 0.2 V into saturation} 1150 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MN3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l13 lab=ncp}
C {lab_pin.sym} 1540 120 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1580 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1580 120 0 1 {name=l16 lab=vss}
T {copy unit, same as the diode} 1670 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=ncp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {copy unit, same as the diode} 110 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MN5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l21 lab=ncp}
C {lab_pin.sym} 500 300 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 540 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l24 lab=vss}
T {copy unit, same as the diode} 630 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MN6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l25 lab=ncp}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1060 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l28 lab=vss}
T {copy unit, same as the diode} 1150 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=MNC2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=ncp}
C {lab_pin.sym} 1580 300 0 1 {name=l32 lab=vss}
T {copy top, same density as MNC1} 1670 270 0 0 0.2 0.2 {}
T {PMOS diode and outputs
------------------------------------} -60 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l33 lab=pref}
C {lab_pin.sym} -20 660 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=vdd}
T {diode unit 1 uA, four of them slew pg in 0.3 us at enable} 110 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 660 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l37 lab=pref}
C {lab_pin.sym} 500 660 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 540 630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 540 660 0 1 {name=l40 lab=vdd}
T {diode unit 1 uA, four of them slew pg in 0.3 us at enable} 630 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MP3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l41 lab=pref}
C {lab_pin.sym} 1020 660 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1060 630 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l44 lab=vdd}
T {diode unit 1 uA, four of them slew pg in 0.3 us at enable} 1150 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 660 0 0 {name=MP4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l45 lab=pref}
C {lab_pin.sym} 1540 660 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1580 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1580 660 0 1 {name=l48 lab=vdd}
T {diode unit 1 uA, four of them slew pg in 0.3 us at enable} 1670 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 840 0 0 {name=MPC_ref L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=pg}
C {lab_pin.sym} -20 840 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=pref}
C {lab_pin.sym} 20 840 0 1 {name=l52 lab=vdd}
T {self-cascode top, L = 2 holds 2 % up to vdd - 0.45 V} 110 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 840 0 0 {name=MP5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l53 lab=pdac}
C {lab_pin.sym} 500 840 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 540 810 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l56 lab=vdd}
T {ib_dac unit 1 uA, L = 4 for matching} 630 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 840 0 0 {name=MP6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l57 lab=pdac}
C {lab_pin.sym} 1020 840 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1060 810 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 840 0 1 {name=l60 lab=vdd}
T {ib_dac unit 1 uA, L = 4 for matching} 1150 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 840 0 0 {name=MP7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l61 lab=pdac}
C {lab_pin.sym} 1540 840 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1580 810 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 840 0 1 {name=l64 lab=vdd}
T {ib_dac unit 1 uA, L = 4 for matching} 1670 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1020 0 0 {name=MPC_dac L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l65 lab=ib_dac}
C {lab_pin.sym} -20 1020 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 20 990 0 1 {name=l67 lab=pdac}
C {lab_pin.sym} 20 1020 0 1 {name=l68 lab=vdd}
T {self-cascode top, L = 2 holds 2 % up to vdd - 0.45 V} 110 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1020 0 0 {name=MP8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l69 lab=pdva1}
C {lab_pin.sym} 500 1020 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 540 990 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 540 1020 0 1 {name=l72 lab=vdd}
T {ib_dva1 unit 1 uA} 630 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1020 0 0 {name=MP9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l73 lab=pdva1}
C {lab_pin.sym} 1020 1020 0 0 {name=l74 lab=pg}
C {lab_pin.sym} 1060 990 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1060 1020 0 1 {name=l76 lab=vdd}
T {ib_dva1 unit 1 uA} 1150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1020 0 0 {name=MP10 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l77 lab=pdva1}
C {lab_pin.sym} 1540 1020 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 1580 990 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 1020 0 1 {name=l80 lab=vdd}
T {ib_dva1 unit 1 uA} 1670 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP11 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l81 lab=pdva1}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 20 1170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l84 lab=vdd}
T {ib_dva1 unit 1 uA} 110 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MP12 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l85 lab=pdva1}
C {lab_pin.sym} 500 1200 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 540 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 1200 0 1 {name=l88 lab=vdd}
T {ib_dva1 unit 1 uA} 630 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1200 0 0 {name=MPC_dva1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l89 lab=ib_dva1}
C {lab_pin.sym} 1020 1200 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 1060 1170 0 1 {name=l91 lab=pdva1}
C {lab_pin.sym} 1060 1200 0 1 {name=l92 lab=vdd}
T {self-cascode top, L = 2 holds 2 % up to vdd - 0.45 V} 1150 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1200 0 0 {name=MP13 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1230 0 1 {name=l93 lab=pdva2}
C {lab_pin.sym} 1540 1200 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 1580 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 1200 0 1 {name=l96 lab=vdd}
T {ib_dva2 unit 1 uA} 1670 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1380 0 0 {name=MP14 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l97 lab=pdva2}
C {lab_pin.sym} -20 1380 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 20 1350 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1380 0 1 {name=l100 lab=vdd}
T {ib_dva2 unit 1 uA} 110 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1380 0 0 {name=MP15 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l101 lab=pdva2}
C {lab_pin.sym} 500 1380 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 540 1350 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 1380 0 1 {name=l104 lab=vdd}
T {ib_dva2 unit 1 uA} 630 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1380 0 0 {name=MP16 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l105 lab=pdva2}
C {lab_pin.sym} 1020 1380 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1060 1350 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 1380 0 1 {name=l108 lab=vdd}
T {ib_dva2 unit 1 uA} 1150 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1380 0 0 {name=MP17 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l109 lab=pdva2}
C {lab_pin.sym} 1540 1380 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 1580 1350 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 1380 0 1 {name=l112 lab=vdd}
T {ib_dva2 unit 1 uA} 1670 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPC_dva2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l113 lab=ib_dva2}
C {lab_pin.sym} -20 1560 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=pdva2}
C {lab_pin.sym} 20 1560 0 1 {name=l116 lab=vdd}
T {self-cascode top, L = 2 holds 2 % up to vdd - 0.45 V} 110 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=MP18 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l117 lab=pvag}
C {lab_pin.sym} 500 1560 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 540 1530 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 540 1560 0 1 {name=l120 lab=vdd}
T {ib_vag unit 1 uA} 630 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1560 0 0 {name=MP19 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l121 lab=pvag}
C {lab_pin.sym} 1020 1560 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 1060 1530 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 1560 0 1 {name=l124 lab=vdd}
T {ib_vag unit 1 uA} 1150 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1560 0 0 {name=MP20 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 1 {name=l125 lab=pvag}
C {lab_pin.sym} 1540 1560 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 1580 1530 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1580 1560 0 1 {name=l128 lab=vdd}
T {ib_vag unit 1 uA} 1670 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1740 0 0 {name=MP21 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l129 lab=pvag}
C {lab_pin.sym} -20 1740 0 0 {name=l130 lab=pg}
C {lab_pin.sym} 20 1710 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1740 0 1 {name=l132 lab=vdd}
T {ib_vag unit 1 uA} 110 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1740 0 0 {name=MP22 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l133 lab=pvag}
C {lab_pin.sym} 500 1740 0 0 {name=l134 lab=pg}
C {lab_pin.sym} 540 1710 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 540 1740 0 1 {name=l136 lab=vdd}
T {ib_vag unit 1 uA} 630 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1740 0 0 {name=MPC_vag L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l137 lab=ib_vag}
C {lab_pin.sym} 1020 1740 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 1060 1710 0 1 {name=l139 lab=pvag}
C {lab_pin.sym} 1060 1740 0 1 {name=l140 lab=vdd}
T {self-cascode top, L = 2 holds 2 % up to vdd - 0.45 V} 1150 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1840 0 0 {name=MP23 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l_MP23_t lab=vdd}
C {lab_pin.sym} -20 1840 0 0 {name=l_MP23_g lab=pg}
C {lab_pin.sym} 20 1870 0 1 {name=l_MP23_b2 lab=plat}
C {lab_pin.sym} 20 1840 0 1 {name=l_MP23_k lab=vdd}
T {ib_lat unit 1 uA} 110 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1840 0 0 {name=MP24 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l_MP24_t lab=vdd}
C {lab_pin.sym} 500 1840 0 0 {name=l_MP24_g lab=pg}
C {lab_pin.sym} 540 1870 0 1 {name=l_MP24_b2 lab=plat}
C {lab_pin.sym} 540 1840 0 1 {name=l_MP24_k lab=vdd}
T {ib_lat unit 1 uA} 630 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1840 0 0 {name=MPC_lat L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1810 0 1 {name=l_MPC_lat_t lab=plat}
C {lab_pin.sym} 1020 1840 0 0 {name=l_MPC_lat_g lab=pg}
C {lab_pin.sym} 1060 1870 0 1 {name=l_MPC_lat_b2 lab=ib_lat}
C {lab_pin.sym} 1060 1840 0 1 {name=l_MPC_lat_k lab=vdd}
T {self-cascode top, 8 um a unit as on every output} 1150 1810 0 0 0.2 0.2 {}
T {Enable
------------------------------------} -60 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l141 lab=en_b}
C {lab_pin.sym} -20 2100 0 0 {name=l142 lab=en}
C {lab_pin.sym} 20 2070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l144 lab=vdd}
T {en inverter, minimum size} 110 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2100 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l145 lab=en_b}
C {lab_pin.sym} 500 2100 0 0 {name=l146 lab=en}
C {lab_pin.sym} 540 2130 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 540 2100 0 1 {name=l148 lab=vss}
T {en inverter, minimum size} 630 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2100 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 1 {name=l149 lab=iref}
C {lab_pin.sym} 1020 2100 0 0 {name=l150 lab=en_b}
C {lab_pin.sym} 1060 2130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1060 2100 0 1 {name=l152 lab=vss}
T {pulls iref low, 10 mV at 2.5 uA} 1150 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2100 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2130 0 1 {name=l153 lab=pg}
C {lab_pin.sym} 1540 2100 0 0 {name=l154 lab=en}
C {lab_pin.sym} 1580 2070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1580 2100 0 1 {name=l156 lab=vdd}
T {pulls pg to vdd, minimum length} 1670 2070 0 0 0.2 0.2 {}
