v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_vag.sch  Analog ground vdd/2, divider and buffer
====================================================} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -400 0 0 {name=p3 lab=en}
C {ipin.sym} -380 -360 0 0 {name=p4 lab=ib_vag}
C {opin.sym} -380 -320 0 0 {name=p5 lab=vag}
C {ipin.sym} -380 -280 0 0 {name=p6 lab=vag_sense}
T {Divider
------------------------------------} -60 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=rtop}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 10 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=vdd}
T {top switch, 2 kOhm, close to MDN} 110 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 40 0 0 {name=RA1 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 10 0 1 {name=l5 lab=rtop}
C {lab_pin.sym} 520 70 0 1 {name=l6 lab=ra1}
C {lab_pin.sym} 500 40 0 0 {name=l7 lab=vss}
T {upper half, 4 x 112.5 um, 450 kOhm for 2 uA} 630 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 40 0 0 {name=RA2 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 10 0 1 {name=l8 lab=ra1}
C {lab_pin.sym} 1040 70 0 1 {name=l9 lab=ra2}
C {lab_pin.sym} 1020 40 0 0 {name=l10 lab=vss}
T {upper half, 4 x 112.5 um, 450 kOhm for 2 uA} 1150 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 40 0 0 {name=RA3 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 10 0 1 {name=l11 lab=ra2}
C {lab_pin.sym} 1560 70 0 1 {name=l12 lab=ra3}
C {lab_pin.sym} 1540 40 0 0 {name=l13 lab=vss}
T {upper half, 4 x 112.5 um, 450 kOhm for 2 uA} 1670 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=RA4 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l14 lab=ra3}
C {lab_pin.sym} 0 250 0 1 {name=l15 lab=tap}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=vss}
T {upper half, 4 x 112.5 um, 450 kOhm for 2 uA} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 220 0 0 {name=RB1 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 190 0 1 {name=l17 lab=tap}
C {lab_pin.sym} 520 250 0 1 {name=l18 lab=rb1}
C {lab_pin.sym} 500 220 0 0 {name=l19 lab=vss}
T {lower half, same segments} 630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 220 0 0 {name=RB2 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 190 0 1 {name=l20 lab=rb1}
C {lab_pin.sym} 1040 250 0 1 {name=l21 lab=rb2}
C {lab_pin.sym} 1020 220 0 0 {name=l22 lab=vss}
T {lower half, same segments} 1150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 220 0 0 {name=RB3 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 190 0 1 {name=l23 lab=rb2}
C {lab_pin.sym} 1560 250 0 1 {name=l24 lab=rb3}
C {lab_pin.sym} 1540 220 0 0 {name=l25 lab=vss}
T {lower half, same segments} 1670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB4 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l26 lab=rb3}
C {lab_pin.sym} 0 430 0 1 {name=l27 lab=rbot}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=vss}
T {lower half, same segments} 110 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l29 lab=rbot}
C {lab_pin.sym} 500 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 540 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l32 lab=vss}
T {bottom switch, 2 kOhm} 630 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CT1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1040 430 0 1 {name=l34 lab=tap}
T {AC ground for MI2, 0.3 pF keeps the tap at 0.1 us} 1150 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CT2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 1 {name=l35 lab=tap}
C {lab_pin.sym} 1560 430 0 1 {name=l36 lab=vss}
T {other half, so tap follows vdd/2 at any frequency} 1670 370 0 0 0.2 0.2 {}
T {Bias from ib_vag
------------------------------------} -60 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l37 lab=ib_vag}
C {lab_pin.sym} -20 760 0 0 {name=l38 lab=ib_vag}
C {lab_pin.sym} 20 790 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l40 lab=vss}
T {diode unit, 2.5 uA, L = 2 for matching} 110 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 760 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 730 0 1 {name=l41 lab=ib_vag}
C {lab_pin.sym} 500 760 0 0 {name=l42 lab=ib_vag}
C {lab_pin.sym} 540 790 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 760 0 1 {name=l44 lab=vss}
T {diode unit, 2.5 uA, L = 2 for matching} 630 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 730 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1020 760 0 0 {name=l46 lab=ib_vag}
C {lab_pin.sym} 1060 790 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1060 760 0 1 {name=l48 lab=vss}
T {tail unit, 10 uA in all} 1150 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 760 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 730 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1540 760 0 0 {name=l50 lab=ib_vag}
C {lab_pin.sym} 1580 790 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1580 760 0 1 {name=l52 lab=vss}
T {tail unit, 10 uA in all} 1670 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l53 lab=tail}
C {lab_pin.sym} -20 940 0 0 {name=l54 lab=ib_vag}
C {lab_pin.sym} 20 970 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l56 lab=vss}
T {tail unit, 10 uA in all} 110 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 940 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 500 940 0 0 {name=l58 lab=ib_vag}
C {lab_pin.sym} 540 970 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 940 0 1 {name=l60 lab=vss}
T {tail unit, 10 uA in all} 630 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 940 0 0 {name=MK1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l61 lab=vag}
C {lab_pin.sym} 1020 940 0 0 {name=l62 lab=ib_vag}
C {lab_pin.sym} 1060 970 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 940 0 1 {name=l64 lab=vss}
T {sink unit, 10 uA in all covers the 4 uA calibration peak} 1150 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 940 0 0 {name=MK2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 910 0 1 {name=l65 lab=vag}
C {lab_pin.sym} 1540 940 0 0 {name=l66 lab=ib_vag}
C {lab_pin.sym} 1580 970 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1580 940 0 1 {name=l68 lab=vss}
T {sink unit, 10 uA in all covers the 4 uA calibration peak} 1670 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MK3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l69 lab=vag}
C {lab_pin.sym} -20 1120 0 0 {name=l70 lab=ib_vag}
C {lab_pin.sym} 20 1150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l72 lab=vss}
T {sink unit, 10 uA in all covers the 4 uA calibration peak} 110 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MK4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l73 lab=vag}
C {lab_pin.sym} 500 1120 0 0 {name=l74 lab=ib_vag}
C {lab_pin.sym} 540 1150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l76 lab=vss}
T {sink unit, 10 uA in all covers the 4 uA calibration peak} 630 1090 0 0 0.2 0.2 {}
T {First stage
------------------------------------} -60 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1480 0 0 {name=MI1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l77 lab=e}
C {lab_pin.sym} -20 1480 0 0 {name=l78 lab=vag_sense}
C {lab_pin.sym} 20 1510 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 20 1480 0 1 {name=l80 lab=vss}
T {feedback input, low VT fits below 0.81 V} 110 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1480 0 0 {name=MI2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1450 0 1 {name=l81 lab=g}
C {lab_pin.sym} 500 1480 0 0 {name=l82 lab=tap}
C {lab_pin.sym} 540 1510 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 540 1480 0 1 {name=l84 lab=vss}
T {reference input, W = 8 keeps g light} 630 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1480 0 0 {name=ML1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l85 lab=d}
C {lab_pin.sym} 1020 1480 0 0 {name=l86 lab=d}
C {lab_pin.sym} 1060 1450 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1060 1480 0 1 {name=l88 lab=vdd}
T {load diode unit, 2.5 uA, L = 1 for matching} 1150 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1480 0 0 {name=ML2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 1 {name=l89 lab=d}
C {lab_pin.sym} 1540 1480 0 0 {name=l90 lab=d}
C {lab_pin.sym} 1580 1450 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 1480 0 1 {name=l92 lab=vdd}
T {load diode unit, 2.5 uA, L = 1 for matching} 1670 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1660 0 0 {name=MH1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l93 lab=e}
C {lab_pin.sym} -20 1660 0 0 {name=l94 lab=e}
C {lab_pin.sym} 20 1630 0 1 {name=l95 lab=d}
C {lab_pin.sym} 20 1660 0 1 {name=l96 lab=d}
T {shift unit in its own well, drops what MF drops} 110 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1660 0 0 {name=MH2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1690 0 1 {name=l97 lab=e}
C {lab_pin.sym} 500 1660 0 0 {name=l98 lab=e}
C {lab_pin.sym} 540 1630 0 1 {name=l99 lab=d}
C {lab_pin.sym} 540 1660 0 1 {name=l100 lab=d}
T {shift unit in its own well, drops what MF drops} 630 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1660 0 0 {name=MM1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 1 {name=l101 lab=h}
C {lab_pin.sym} 1020 1660 0 0 {name=l102 lab=d}
C {lab_pin.sym} 1060 1630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1060 1660 0 1 {name=l104 lab=vdd}
T {load mirror unit} 1150 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1660 0 0 {name=MM2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1690 0 1 {name=l105 lab=h}
C {lab_pin.sym} 1540 1660 0 0 {name=l106 lab=d}
C {lab_pin.sym} 1580 1630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1580 1660 0 1 {name=l108 lab=vdd}
T {load mirror unit} 1670 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1840 0 0 {name=MC1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l109 lab=g}
C {lab_pin.sym} -20 1840 0 0 {name=l110 lab=e}
C {lab_pin.sym} 20 1810 0 1 {name=l111 lab=h}
C {lab_pin.sym} 20 1840 0 1 {name=l112 lab=h}
T {cascode unit, holds h at d for the mirror} 110 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1840 0 0 {name=MC2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l113 lab=g}
C {lab_pin.sym} 500 1840 0 0 {name=l114 lab=e}
C {lab_pin.sym} 540 1810 0 1 {name=l115 lab=h}
C {lab_pin.sym} 540 1840 0 1 {name=l116 lab=h}
T {cascode unit, holds h at d for the mirror} 630 1810 0 0 0.2 0.2 {}
T {Follower and output
------------------------------------} -60 2020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MFB1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l117 lab=fo}
C {lab_pin.sym} -20 2200 0 0 {name=l118 lab=d}
C {lab_pin.sym} 20 2170 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l120 lab=vdd}
T {follower bias, two load units, so fo
turns the outputs off fast at start-up} 110 2164.8 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2200 0 0 {name=MF1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 500 2200 0 0 {name=l122 lab=g}
C {lab_pin.sym} 540 2170 0 1 {name=l123 lab=fo}
C {lab_pin.sym} 540 2200 0 1 {name=l124 lab=fo}
T {follower in its own well, keeps the output gates off g} 630 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2200 0 0 {name=MO1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 1 {name=l125 lab=vag}
C {lab_pin.sym} 1020 2200 0 0 {name=l126 lab=fo}
C {lab_pin.sym} 1060 2170 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1060 2200 0 1 {name=l128 lab=vdd}
T {output unit, load density, so fo sits at d} 1150 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2200 0 0 {name=MO2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 1 {name=l129 lab=vag}
C {lab_pin.sym} 1540 2200 0 0 {name=l130 lab=fo}
C {lab_pin.sym} 1580 2170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1580 2200 0 1 {name=l132 lab=vdd}
T {output unit, load density, so fo sits at d} 1670 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2380 0 0 {name=MO3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l133 lab=vag}
C {lab_pin.sym} -20 2380 0 0 {name=l134 lab=fo}
C {lab_pin.sym} 20 2350 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2380 0 1 {name=l136 lab=vdd}
T {output unit, load density, so fo sits at d} 110 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2380 0 0 {name=MO4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2410 0 1 {name=l137 lab=vag}
C {lab_pin.sym} 500 2380 0 0 {name=l138 lab=fo}
C {lab_pin.sym} 540 2350 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 540 2380 0 1 {name=l140 lab=vdd}
T {output unit, load density, so fo sits at d} 630 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2380 0 0 {name=CD1 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 2350 0 1 {name=l141 lab=vag}
C {lab_pin.sym} 1040 2410 0 1 {name=l142 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 1150 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2380 0 0 {name=CD2 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 2350 0 1 {name=l143 lab=vag}
C {lab_pin.sym} 1560 2410 0 1 {name=l144 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 1670 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2560 0 0 {name=CD3 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2530 0 1 {name=l145 lab=vag}
C {lab_pin.sym} 0 2590 0 1 {name=l146 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 110 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2560 0 0 {name=CD4 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2530 0 1 {name=l147 lab=vag}
C {lab_pin.sym} 520 2590 0 1 {name=l148 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 630 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2560 0 0 {name=CD5 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 2530 0 1 {name=l149 lab=vag}
C {lab_pin.sym} 1040 2590 0 1 {name=l150 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 1150 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 2560 0 0 {name=CD6 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 2530 0 1 {name=l151 lab=vag}
C {lab_pin.sym} 1560 2590 0 1 {name=l152 lab=vss}
T {20 pF, six of them hold 300 Ohm above the loop crossover} 1670 2530 0 0 0.2 0.2 {}
T {Enable
------------------------------------} -60 2740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2920 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2950 0 1 {name=l153 lab=en_b}
C {lab_pin.sym} -20 2920 0 0 {name=l154 lab=en}
C {lab_pin.sym} 20 2890 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 2920 0 1 {name=l156 lab=vdd}
T {en inverter, minimum size} 110 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2920 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2890 0 1 {name=l157 lab=en_b}
C {lab_pin.sym} 500 2920 0 0 {name=l158 lab=en}
C {lab_pin.sym} 540 2950 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 540 2920 0 1 {name=l160 lab=vss}
T {en inverter, minimum size} 630 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2920 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 1 {name=l161 lab=ib_vag}
C {lab_pin.sym} 1020 2920 0 0 {name=l162 lab=en_b}
C {lab_pin.sym} 1060 2950 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1060 2920 0 1 {name=l164 lab=vss}
T {pulls the bias gates low} 1150 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2920 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2950 0 1 {name=l165 lab=fo}
C {lab_pin.sym} 1540 2920 0 0 {name=l166 lab=en}
C {lab_pin.sym} 1580 2890 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1580 2920 0 1 {name=l168 lab=vdd}
T {pulls the output gates to vdd} 1670 2890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l169 lab=vag}
C {lab_pin.sym} -20 3100 0 0 {name=l170 lab=en_b}
C {lab_pin.sym} 20 3130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 3100 0 1 {name=l172 lab=vss}
T {discharges vag while disabled} 110 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3100 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3070 0 1 {name=l173 lab=tap}
C {lab_pin.sym} 500 3100 0 0 {name=l174 lab=en_b}
C {lab_pin.sym} 540 3130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 540 3100 0 1 {name=l176 lab=vss}
T {starts tap at 0 V, so vag follows the divider ramp} 630 3070 0 0 0.2 0.2 {}
