v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
biquad_latch.sch  Detector load, coupling and StrongARM latch
============================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vag}
C {ipin.sym} -200 -180 0 0 {name=p8 lab=ib_lat}
C {iopin.sym} -200 20 0 0 {name=p4 lab=ical}
C {ipin.sym} -200 60 0 0 {name=p5 lab=clk_ref}
C {ipin.sym} -200 100 0 0 {name=p6 lab=cal}
C {opin.sym} -200 140 0 0 {name=p7 lab=cmp}
T {detector load, replica and AC coupling} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=49.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ical}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vag}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {50 kOhm detector load} 70 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=R2 L=49.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l4 lab=ref}
C {lab_pin.sym} 0 230 0 1 {name=l5 lab=vag}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
T {replica of R1, so both inputs see one impedance} 70 230 0 0 0.2 0.2 {}
C {capa.sym} 300 0 0 0 {name=cw_ical m=1 value=20f}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=ical}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=vss}
T {ical wiring from DVCCTA1} 370 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l9 lab=ref}
C {lab_pin.sym} 300 230 0 1 {name=l10 lab=vss}
T {55 fF, stands in for cw_ical and the DVCCTA1 ocal drain} 370 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l11 lab=ical}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=inp}
T {2 pF passes 0.91 of the signal past the pair's gate; bottom plate on the latch side} 670 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l13 lab=ref}
C {lab_pin.sym} 600 230 0 1 {name=l14 lab=inn}
T {matches C1} 670 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R3 L=1004 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l15 lab=inp}
C {lab_pin.sym} 900 30 0 1 {name=l16 lab=vtap}
C {lab_pin.sym} 880 0 0 1 {name=l17 lab=vss}
T {1 MOhm, 2.1 deg lead at 2 MHz with C1} 970 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 200 0 0 {name=R4 L=1004 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l18 lab=inn}
C {lab_pin.sym} 900 230 0 1 {name=l19 lab=vtap}
C {lab_pin.sym} 880 200 0 1 {name=l20 lab=vss}
T {matches R3} 970 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=vag}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=vtap}
C {lab_pin.sym} 1180 0 0 1 {name=l23 lab=vss}
T {100 kOhm vag tap filter} 1270 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C3 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l24 lab=vtap}
C {lab_pin.sym} 1200 230 0 1 {name=l25 lab=vss}
T {1 pF, 1.6 MHz tap corner} 1270 230 0 0 0.2 0.2 {}
T {gated clock} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l27 lab=clk_ref}
C {lab_pin.sym} 20 530 0 1 {name=l28 lab=clkb}
C {lab_pin.sym} 20 500 0 1 {name=l29 lab=vdd}
T {pad clock input} 110 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} -20 660 0 0 {name=l31 lab=clk_ref}
C {lab_pin.sym} 20 690 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l33 lab=vss}
T {pad clock input} 110 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 380 500 0 1 {name=l35 lab=cal}
C {lab_pin.sym} 420 530 0 1 {name=l36 lab=calb}
C {lab_pin.sym} 420 500 0 1 {name=l37 lab=vdd}
T {cal complement} 510 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l38 lab=calb}
C {lab_pin.sym} 380 660 0 1 {name=l39 lab=cal}
C {lab_pin.sym} 420 690 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=l41 lab=vss}
T {cal complement} 510 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 780 500 0 1 {name=l43 lab=calb}
C {lab_pin.sym} 820 530 0 1 {name=l44 lab=nor}
C {lab_pin.sym} 820 500 0 1 {name=l45 lab=vdd}
T {NOR of clkb and calb: clock and cal} 910 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 660 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l46 lab=nor}
C {lab_pin.sym} 780 660 0 1 {name=l47 lab=clkb}
C {lab_pin.sym} 820 690 0 1 {name=l48 lab=clkg}
C {lab_pin.sym} 820 660 0 1 {name=l49 lab=vdd}
T {series PMOS at twice the width} 910 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 790 0 1 {name=l50 lab=clkg}
C {lab_pin.sym} 780 820 0 1 {name=l51 lab=clkb}
C {lab_pin.sym} 820 850 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 820 820 0 1 {name=l53 lab=vss}
T {NOR pull-down} 910 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 980 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l54 lab=clkg}
C {lab_pin.sym} 780 980 0 1 {name=l55 lab=calb}
C {lab_pin.sym} 820 1010 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 820 980 0 1 {name=l57 lab=vss}
T {NOR pull-down} 910 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1180 500 0 1 {name=l59 lab=clkg}
C {lab_pin.sym} 1220 530 0 1 {name=l60 lab=clkgb}
C {lab_pin.sym} 1220 500 0 1 {name=l61 lab=vdd}
T {buffer} 1310 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=clkgb}
C {lab_pin.sym} 1180 660 0 1 {name=l63 lab=clkg}
C {lab_pin.sym} 1220 690 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l65 lab=vss}
T {buffer} 1310 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1580 500 0 1 {name=l67 lab=clkgb}
C {lab_pin.sym} 1620 530 0 1 {name=l68 lab=clke}
C {lab_pin.sym} 1620 500 0 1 {name=l69 lab=vdd}
T {drives the two precharge gates} 1710 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l70 lab=clke}
C {lab_pin.sym} 1580 660 0 1 {name=l71 lab=clkgb}
C {lab_pin.sym} 1620 690 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l73 lab=vss}
T {clock driver} 1710 650 0 0 0.2 0.2 {}
T {StrongARM latch with a tail held on through cal} 0 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 820 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 790 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1580 820 0 1 {name=l75 lab=calb}
C {lab_pin.sym} 1620 850 0 1 {name=l76 lab=calon}
C {lab_pin.sym} 1620 820 0 1 {name=l77 lab=vdd}
T {cal again, drives the tail gate} 1710 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 980 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 1 {name=l78 lab=calon}
C {lab_pin.sym} 1580 980 0 1 {name=l79 lab=calb}
C {lab_pin.sym} 1620 1010 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1620 980 0 1 {name=l81 lab=vss}
T {cal again} 1710 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=M15 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l_M15_t lab=tail}
C {lab_pin.sym} 380 1700 0 0 {name=l_M15_g lab=ib_lat}
C {lab_pin.sym} 420 1730 0 1 {name=l_M15_b2 lab=tail_switch}
C {lab_pin.sym} 420 1700 0 1 {name=l_M15_k lab=vss}
T {tail mirror, 2 uA from ib_lat: the pair already conducts at the edge, so its channel charge does not kick the inputs ahead of the decision} 510 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M15S L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l_M15S_t lab=tail_switch}
C {lab_pin.sym} 380 1800 0 0 {name=l_M15S_g lab=calon}
C {lab_pin.sym} 420 1830 0 1 {name=l_M15S_b2 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l_M15S_k lab=vss}
T {tail on for the whole calibration} 510 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M15D L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l_M15D_t lab=ib_lat}
C {lab_pin.sym} 880 1800 0 0 {name=l_M15D_g lab=ib_lat}
C {lab_pin.sym} 920 1830 0 1 {name=l_M15D_b2 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l_M15D_k lab=vss}
T {ib_lat diode, same device as the tail} 1010 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=M16 L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l86 lab=p}
C {lab_pin.sym} 180 1500 0 1 {name=l87 lab=inp}
C {lab_pin.sym} 220 1530 0 1 {name=l88 lab=tail}
C {lab_pin.sym} 220 1500 0 1 {name=l89 lab=vss}
T {48 um2 for 1.0 mV sigma pair offset; narrow and long for a small drain overlap, which carries the kickback; lvt for 0.81 V common mode} 310 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=M17 L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l90 lab=q}
C {lab_pin.sym} 580 1500 0 1 {name=l91 lab=inn}
C {lab_pin.sym} 620 1530 0 1 {name=l92 lab=tail}
C {lab_pin.sym} 620 1500 0 1 {name=l93 lab=vss}
T {matches M16} 710 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1340 0 0 {name=M18 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 180 1340 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 220 1370 0 1 {name=l96 lab=p}
C {lab_pin.sym} 220 1340 0 1 {name=l97 lab=vss}
T {cross-coupled NMOS, on while precharged, so p and q need no precharge of their own} 310 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1340 0 0 {name=M19 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1310 0 1 {name=l98 lab=outp}
C {lab_pin.sym} 580 1340 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 620 1370 0 1 {name=l100 lab=q}
C {lab_pin.sym} 620 1340 0 1 {name=l101 lab=vss}
T {matches M18} 710 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M20 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 180 1200 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 220 1230 0 1 {name=l104 lab=outn}
C {lab_pin.sym} 220 1200 0 1 {name=l105 lab=vdd}
T {cross-coupled PMOS} 310 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M21 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 620 1230 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 620 1200 0 1 {name=l109 lab=vdd}
T {matches M20} 710 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 980 1200 0 1 {name=l111 lab=clke}
C {lab_pin.sym} 1020 1230 0 1 {name=l112 lab=outn}
C {lab_pin.sym} 1020 1200 0 1 {name=l113 lab=vdd}
T {precharge, carries half the tail current while the clock is low} 1110 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1380 1200 0 1 {name=l115 lab=clke}
C {lab_pin.sym} 1420 1230 0 1 {name=l116 lab=outp}
C {lab_pin.sym} 1420 1200 0 1 {name=l117 lab=vdd}
T {precharge} 1510 1190 0 0 0.2 0.2 {}
T {output inverters, set-reset latch and output} 0 1860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l119 lab=outn}
C {lab_pin.sym} 20 2030 0 1 {name=l120 lab=set}
C {lab_pin.sym} 20 2000 0 1 {name=l121 lab=vdd}
T {equal loads on outn and outp whatever the stored state, so the latch holds no memory} 110 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2160 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l122 lab=set}
C {lab_pin.sym} -20 2160 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 20 2190 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 20 2160 0 1 {name=l125 lab=vss}
T {set when outn falls} 110 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 380 2000 0 1 {name=l127 lab=outp}
C {lab_pin.sym} 420 2030 0 1 {name=l128 lab=rst}
C {lab_pin.sym} 420 2000 0 1 {name=l129 lab=vdd}
T {matches M24} 510 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2160 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l130 lab=rst}
C {lab_pin.sym} 380 2160 0 1 {name=l131 lab=outp}
C {lab_pin.sym} 420 2190 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 420 2160 0 1 {name=l133 lab=vss}
T {reset when outp falls} 510 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 780 2000 0 1 {name=l135 lab=rst}
C {lab_pin.sym} 820 2030 0 1 {name=l136 lab=na}
C {lab_pin.sym} 820 2000 0 1 {name=l137 lab=vdd}
T {NOR, state} 910 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2160 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2130 0 1 {name=l138 lab=na}
C {lab_pin.sym} 780 2160 0 1 {name=l139 lab=stateb}
C {lab_pin.sym} 820 2190 0 1 {name=l140 lab=state}
C {lab_pin.sym} 820 2160 0 1 {name=l141 lab=vdd}
T {NOR} 910 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2320 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2290 0 1 {name=l142 lab=state}
C {lab_pin.sym} 780 2320 0 1 {name=l143 lab=rst}
C {lab_pin.sym} 820 2350 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 820 2320 0 1 {name=l145 lab=vss}
T {NOR} 910 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2480 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2450 0 1 {name=l146 lab=state}
C {lab_pin.sym} 780 2480 0 1 {name=l147 lab=stateb}
C {lab_pin.sym} 820 2510 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 820 2480 0 1 {name=l149 lab=vss}
T {NOR} 910 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1180 2000 0 1 {name=l151 lab=set}
C {lab_pin.sym} 1220 2030 0 1 {name=l152 lab=nb}
C {lab_pin.sym} 1220 2000 0 1 {name=l153 lab=vdd}
T {NOR, stateb} 1310 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2160 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l154 lab=nb}
C {lab_pin.sym} 1180 2160 0 1 {name=l155 lab=state}
C {lab_pin.sym} 1220 2190 0 1 {name=l156 lab=stateb}
C {lab_pin.sym} 1220 2160 0 1 {name=l157 lab=vdd}
T {NOR} 1310 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2320 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2290 0 1 {name=l158 lab=stateb}
C {lab_pin.sym} 1180 2320 0 1 {name=l159 lab=set}
C {lab_pin.sym} 1220 2350 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1220 2320 0 1 {name=l161 lab=vss}
T {NOR} 1310 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2480 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2450 0 1 {name=l162 lab=stateb}
C {lab_pin.sym} 1180 2480 0 1 {name=l163 lab=state}
C {lab_pin.sym} 1220 2510 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1220 2480 0 1 {name=l165 lab=vss}
T {NOR} 1310 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1580 2000 0 1 {name=l167 lab=stateb}
C {lab_pin.sym} 1620 2030 0 1 {name=l168 lab=cmp}
C {lab_pin.sym} 1620 2000 0 1 {name=l169 lab=vdd}
T {output to the kit buffer, cmp = state} 1710 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2160 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=l170 lab=cmp}
C {lab_pin.sym} 1580 2160 0 1 {name=l171 lab=stateb}
C {lab_pin.sym} 1620 2190 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1620 2160 0 1 {name=l173 lab=vss}
T {output} 1710 2150 0 0 0.2 0.2 {}
C {capa.sym} 2000 2000 0 0 {name=cw_cmp m=1 value=20f}
C {lab_pin.sym} 2000 1970 0 1 {name=l174 lab=cmp}
C {lab_pin.sym} 2000 2030 0 1 {name=l175 lab=vss}
T {cmp wiring to the controller's buffer} 2070 2030 0 0 0.2 0.2 {}
