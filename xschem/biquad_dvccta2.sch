v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_dvccta2.sch  DVCCTA with LP copy and plain OTA
====================================================} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=vag}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=bias}
C {ipin.sym} -300 -340 0 0 {name=p5 lab=ibias}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=y1}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=y2}
C {opin.sym} -300 -220 0 0 {name=p8 lab=x}
C {ipin.sym} -300 -180 0 0 {name=p9 lab=xs}
C {opin.sym} -300 -140 0 0 {name=p10 lab=z}
C {opin.sym} -300 -100 0 0 {name=p11 lab=o}
C {opin.sym} -300 -60 0 0 {name=p12 lab=oc}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 sel=true lab=bias}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sel=true lab=bias}
C {lab_pin.sym} 220 -370 0 1 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l4 sel=true lab=vss}
T {5 uA in, pin near 0.65 V, W/L 8 keeps tails out of triode} 310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l5 sel=true lab=pbias}
C {lab_pin.sym} 700 -400 0 0 {name=l6 sel=true lab=bias}
C {lab_pin.sym} 740 -370 0 1 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 740 -400 0 1 {name=l8 sel=true lab=vss}
T {2.5 uA, one unit of the diode} 830 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -400 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 1 {name=l9 sel=true lab=pcasc}
C {lab_pin.sym} 1220 -400 0 0 {name=l10 sel=true lab=bias}
C {lab_pin.sym} 1260 -370 0 1 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 1260 -400 0 1 {name=l12 sel=true lab=vss}
T {2.5 uA for the PMOS cascode level} 1350 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -400 0 0 {name=RB1 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -430 0 1 {name=l13 sel=true lab=vdd}
C {lab_pin.sym} 1760 -370 0 1 {name=l14 sel=true lab=pbias_src}
C {lab_pin.sym} 1740 -400 0 0 {name=l15 sel=true lab=vss}
T {80 k, 0.2 V at 2.5 uA like every PMOS unit} 1870 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -400 0 0 {name=MB4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 1 {name=l16 sel=true lab=pbias_src}
C {lab_pin.sym} 2260 -400 0 0 {name=l17 sel=true lab=pbias}
C {lab_pin.sym} 2300 -370 0 1 {name=l18 sel=true lab=pbias}
C {lab_pin.sym} 2300 -400 0 1 {name=l19 sel=true lab=vdd}
T {PMOS unit, W/L 8 for 0.1 V vdsat at ss} 2390 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 -400 0 0 {name=RB2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -430 0 1 {name=l20 sel=true lab=vdd}
C {lab_pin.sym} 2800 -370 0 1 {name=l21 sel=true lab=sink_src}
C {lab_pin.sym} 2780 -400 0 0 {name=l22 sel=true lab=vss}
T {0.2 V, matches RB1} 2910 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -140 0 0 {name=MB5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l23 sel=true lab=sink_src}
C {lab_pin.sym} 180 -140 0 0 {name=l24 sel=true lab=pbias}
C {lab_pin.sym} 220 -110 0 1 {name=l25 sel=true lab=nsink}
C {lab_pin.sym} 220 -140 0 1 {name=l26 sel=true lab=vdd}
T {one PMOS unit into the sink diode} 310 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -140 0 0 {name=MB6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l27 sel=true lab=nsink}
C {lab_pin.sym} 700 -140 0 0 {name=l28 sel=true lab=nsink}
C {lab_pin.sym} 740 -110 0 1 {name=l29 sel=true lab=nsink_src}
C {lab_pin.sym} 740 -140 0 1 {name=l30 sel=true lab=vss}
T {sink diode, same density as the sinks} 830 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 -140 0 0 {name=RB3 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -170 0 1 {name=l31 sel=true lab=nsink_src}
C {lab_pin.sym} 1240 -110 0 1 {name=l32 sel=true lab=vss}
C {lab_pin.sym} 1220 -140 0 0 {name=l33 sel=true lab=vss}
T {0.2 V, as on every X-stage sink} 1350 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -140 0 0 {name=RB4 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -170 0 1 {name=l34 sel=true lab=vdd}
C {lab_pin.sym} 1760 -110 0 1 {name=l35 sel=true lab=ncg_src}
C {lab_pin.sym} 1740 -140 0 0 {name=l36 sel=true lab=vss}
T {0.2 V, matches RB1} 1870 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -140 0 0 {name=MB7 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -170 0 1 {name=l37 sel=true lab=ncg_src}
C {lab_pin.sym} 2260 -140 0 0 {name=l38 sel=true lab=pbias}
C {lab_pin.sym} 2300 -110 0 1 {name=l39 sel=true lab=ncasc}
C {lab_pin.sym} 2300 -140 0 1 {name=l40 sel=true lab=vdd}
T {one PMOS unit for the NMOS cascode level} 2390 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -140 0 0 {name=MB8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l41 sel=true lab=ncasc}
C {lab_pin.sym} 2780 -140 0 0 {name=l42 sel=true lab=ncasc}
C {lab_pin.sym} 2820 -110 0 1 {name=l43 sel=true lab=ncasc_src}
C {lab_pin.sym} 2820 -140 0 1 {name=l44 sel=true lab=vss}
T {W/L 8 at 2.5 uA, the density of every cascode} 2910 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 120 0 0 {name=RB5 L=508.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 90 0 1 {name=l45 sel=true lab=ncasc_src}
C {lab_pin.sym} 200 150 0 1 {name=l46 sel=true lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l47 sel=true lab=vss}
T {0.6 V at tt, 0.5 V at ss -40 C} 310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 120 0 0 {name=RB6 L=508.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 90 0 1 {name=l48 sel=true lab=vdd}
C {lab_pin.sym} 720 150 0 1 {name=l49 sel=true lab=pcasc_src}
C {lab_pin.sym} 700 120 0 0 {name=l50 sel=true lab=vss}
T {0.6 V at tt, 0.4 V at ss -40 C} 830 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 120 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=l51 sel=true lab=pcasc_src}
C {lab_pin.sym} 1220 120 0 0 {name=l52 sel=true lab=pcasc}
C {lab_pin.sym} 1260 150 0 1 {name=l53 sel=true lab=pcasc}
C {lab_pin.sym} 1260 120 0 1 {name=l54 sel=true lab=vdd}
T {W/L 8 at 2.5 uA, the density of every cascode} 1350 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 120 0 0 {name=MD1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 90 0 1 {name=l55 sel=true lab=tail1}
C {lab_pin.sym} 1740 120 0 0 {name=l56 sel=true lab=bias}
C {lab_pin.sym} 1780 150 0 1 {name=l57 sel=true lab=vss}
C {lab_pin.sym} 1780 120 0 1 {name=l58 sel=true lab=vss}
T {tail, W/L 4 for 0.1 V vdsat} 1870 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 120 0 0 {name=MD2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 90 0 1 {name=l59 sel=true lab=tail2}
C {lab_pin.sym} 2260 120 0 0 {name=l60 sel=true lab=bias}
C {lab_pin.sym} 2300 150 0 1 {name=l61 sel=true lab=vss}
C {lab_pin.sym} 2300 120 0 1 {name=l62 sel=true lab=vss}
T {tail, matched to the Y tail} 2390 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 120 0 0 {name=MD3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 90 0 1 {name=l63 sel=true lab=drive}
C {lab_pin.sym} 2780 120 0 0 {name=l64 sel=true lab=y1}
C {lab_pin.sym} 2820 150 0 1 {name=l65 sel=true lab=tail1}
C {lab_pin.sym} 2820 120 0 1 {name=l66 sel=true lab=vss}
T {lvt in weak inversion, source 0.15 V above vss at ss} 2910 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 380 0 0 {name=MD4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l67 sel=true lab=mirror}
C {lab_pin.sym} 180 380 0 0 {name=l68 sel=true lab=y2}
C {lab_pin.sym} 220 410 0 1 {name=l69 sel=true lab=tail1}
C {lab_pin.sym} 220 380 0 1 {name=l70 sel=true lab=vss}
T {Y pair, matched to MD3} 310 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 380 0 0 {name=MD5 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l71 sel=true lab=drive}
C {lab_pin.sym} 700 380 0 0 {name=l72 sel=true lab=vag}
C {lab_pin.sym} 740 410 0 1 {name=l73 sel=true lab=tail2}
C {lab_pin.sym} 740 380 0 1 {name=l74 sel=true lab=vss}
T {X pair, matched to the Y pair} 830 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 380 0 0 {name=MD6 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 350 0 1 {name=l75 sel=true lab=mirror}
C {lab_pin.sym} 1220 380 0 0 {name=l76 sel=true lab=xs}
C {lab_pin.sym} 1260 410 0 1 {name=l77 sel=true lab=tail2}
C {lab_pin.sym} 1260 380 0 1 {name=l78 sel=true lab=vss}
T {feedback from xs, matched to MD3} 1350 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 380 0 0 {name=RD1 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 350 0 1 {name=l79 sel=true lab=vdd}
C {lab_pin.sym} 1760 410 0 1 {name=l80 sel=true lab=load1_src}
C {lab_pin.sym} 1740 380 0 0 {name=l81 sel=true lab=vss}
T {load degeneration, 0.2 V} 1870 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 380 0 0 {name=MD7 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 350 0 1 {name=l82 sel=true lab=load1_src}
C {lab_pin.sym} 2260 380 0 0 {name=l83 sel=true lab=mirror}
C {lab_pin.sym} 2300 410 0 1 {name=l84 sel=true lab=mirror}
C {lab_pin.sym} 2300 380 0 1 {name=l85 sel=true lab=vdd}
T {load diode, W/L of the X stage, small gate for a fast pole} 2390 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 380 0 0 {name=RD2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 350 0 1 {name=l86 sel=true lab=vdd}
C {lab_pin.sym} 2800 410 0 1 {name=l87 sel=true lab=load2_src}
C {lab_pin.sym} 2780 380 0 0 {name=l88 sel=true lab=vss}
T {load degeneration, 0.2 V} 2910 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 640 0 0 {name=MD8 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 610 0 1 {name=l89 sel=true lab=load2_src}
C {lab_pin.sym} 180 640 0 0 {name=l90 sel=true lab=mirror}
C {lab_pin.sym} 220 670 0 1 {name=l91 sel=true lab=drive}
C {lab_pin.sym} 220 640 0 1 {name=l92 sel=true lab=vdd}
T {load, matched to the diode} 310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 640 0 0 {name=CD1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l93 sel=true lab=drive}
C {lab_pin.sym} 720 670 0 1 {name=l94 sel=true lab=vdd}
T {sets 55 deg margin on the X loop} 830 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 640 0 0 {name=RXA1 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 610 0 1 {name=l95 sel=true lab=vdd}
C {lab_pin.sym} 1240 670 0 1 {name=l96 sel=true lab=xp_src}
C {lab_pin.sym} 1220 640 0 0 {name=l97 sel=true lab=vss}
T {0.2 V drop sets the X-to-Z match} 1350 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 640 0 0 {name=MXA1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 610 0 1 {name=l98 sel=true lab=xp_src}
C {lab_pin.sym} 1740 640 0 0 {name=l99 sel=true lab=drive}
C {lab_pin.sym} 1780 670 0 1 {name=l100 sel=true lab=xp_mid}
C {lab_pin.sym} 1780 640 0 1 {name=l101 sel=true lab=vdd}
T {x source, WL for a 1 % match to x} 1870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 640 0 0 {name=MXA2 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 610 0 1 {name=l102 sel=true lab=xp_mid}
C {lab_pin.sym} 2260 640 0 0 {name=l103 sel=true lab=pcasc}
C {lab_pin.sym} 2300 670 0 1 {name=l104 sel=true lab=x}
C {lab_pin.sym} 2300 640 0 1 {name=l105 sel=true lab=vdd}
T {cascode, short for little load on x} 2390 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MXA3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l106 sel=true lab=x}
C {lab_pin.sym} 2780 640 0 0 {name=l107 sel=true lab=ncasc}
C {lab_pin.sym} 2820 670 0 1 {name=l108 sel=true lab=xn_mid}
C {lab_pin.sym} 2820 640 0 1 {name=l109 sel=true lab=vss}
T {cascode, short for little load on x} 2910 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MXA4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l110 sel=true lab=xn_mid}
C {lab_pin.sym} 180 900 0 0 {name=l111 sel=true lab=nsink}
C {lab_pin.sym} 220 930 0 1 {name=l112 sel=true lab=xn_src}
C {lab_pin.sym} 220 900 0 1 {name=l113 sel=true lab=vss}
T {x sink, WL for a 1 % match} 310 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 900 0 0 {name=RXA2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 870 0 1 {name=l114 sel=true lab=xn_src}
C {lab_pin.sym} 720 930 0 1 {name=l115 sel=true lab=vss}
C {lab_pin.sym} 700 900 0 0 {name=l116 sel=true lab=vss}
T {0.2 V drop, matched} 830 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 900 0 0 {name=RXB1 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 870 0 1 {name=l117 sel=true lab=vdd}
C {lab_pin.sym} 1240 930 0 1 {name=l118 sel=true lab=zp_src}
C {lab_pin.sym} 1220 900 0 0 {name=l119 sel=true lab=vss}
T {0.2 V drop sets the X-to-Z match} 1350 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 900 0 0 {name=MXB1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 870 0 1 {name=l120 sel=true lab=zp_src}
C {lab_pin.sym} 1740 900 0 0 {name=l121 sel=true lab=drive}
C {lab_pin.sym} 1780 930 0 1 {name=l122 sel=true lab=zp_mid}
C {lab_pin.sym} 1780 900 0 1 {name=l123 sel=true lab=vdd}
T {z source, WL for a 1 % match to x} 1870 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 900 0 0 {name=MXB2 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 870 0 1 {name=l124 sel=true lab=zp_mid}
C {lab_pin.sym} 2260 900 0 0 {name=l125 sel=true lab=pcasc}
C {lab_pin.sym} 2300 930 0 1 {name=l126 sel=true lab=z}
C {lab_pin.sym} 2300 900 0 1 {name=l127 sel=true lab=vdd}
T {cascode, short for little load on x} 2390 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MXB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l128 sel=true lab=z}
C {lab_pin.sym} 2780 900 0 0 {name=l129 sel=true lab=ncasc}
C {lab_pin.sym} 2820 930 0 1 {name=l130 sel=true lab=zn_mid}
C {lab_pin.sym} 2820 900 0 1 {name=l131 sel=true lab=vss}
T {cascode, short for little load on x} 2910 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=MXB4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 1 {name=l132 sel=true lab=zn_mid}
C {lab_pin.sym} 180 1160 0 0 {name=l133 sel=true lab=nsink}
C {lab_pin.sym} 220 1190 0 1 {name=l134 sel=true lab=zn_src}
C {lab_pin.sym} 220 1160 0 1 {name=l135 sel=true lab=vss}
T {z sink, WL for a 1 % match} 310 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1160 0 0 {name=RXB2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1130 0 1 {name=l136 sel=true lab=zn_src}
C {lab_pin.sym} 720 1190 0 1 {name=l137 sel=true lab=vss}
C {lab_pin.sym} 700 1160 0 0 {name=l138 sel=true lab=vss}
T {0.2 V drop, matched} 830 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1160 0 0 {name=MO1 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1130 0 1 {name=l139 sel=true lab=ibias}
C {lab_pin.sym} 1220 1160 0 0 {name=l140 sel=true lab=ibias}
C {lab_pin.sym} 1260 1190 0 1 {name=l141 sel=true lab=vss}
C {lab_pin.sym} 1260 1160 0 1 {name=l142 sel=true lab=vss}
T {ibias diode, W/L sets tail vdsat under 0.1 V} 1350 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1160 0 0 {name=MO2 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1130 0 1 {name=l143 sel=true lab=ota_s}
C {lab_pin.sym} 1740 1160 0 0 {name=l144 sel=true lab=ibias}
C {lab_pin.sym} 1780 1190 0 1 {name=l145 sel=true lab=vss}
C {lab_pin.sym} 1780 1160 0 1 {name=l146 sel=true lab=vss}
T {tail, 1:1 with the diode} 1870 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1160 0 0 {name=MO4 L=1 W=70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 1130 0 1 {name=l147 sel=true lab=fold1}
C {lab_pin.sym} 2260 1160 0 0 {name=l148 sel=true lab=z}
C {lab_pin.sym} 2300 1190 0 1 {name=l149 sel=true lab=ota_s}
C {lab_pin.sym} 2300 1160 0 1 {name=l150 sel=true lab=vss}
T {W/L for 2 MHz near code 20, low IC widens the DAC span} 2390 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1160 0 0 {name=MO5 L=1 W=70 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1130 0 1 {name=l151 sel=true lab=fold2}
C {lab_pin.sym} 2780 1160 0 0 {name=l152 sel=true lab=vag}
C {lab_pin.sym} 2820 1190 0 1 {name=l153 sel=true lab=ota_s}
C {lab_pin.sym} 2820 1160 0 1 {name=l154 sel=true lab=vss}
T {pair, matched to MO4} 2910 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MO6 L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l155 sel=true lab=fixref}
C {lab_pin.sym} 180 1420 0 0 {name=l156 sel=true lab=ibias}
C {lab_pin.sym} 220 1450 0 1 {name=l157 sel=true lab=vss}
C {lab_pin.sym} 220 1420 0 1 {name=l158 sel=true lab=vss}
T {ibias share, so every standing current follows the code} 310 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 1420 0 0 {name=RO2 L=87.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1390 0 1 {name=l159 sel=true lab=vdd}
C {lab_pin.sym} 720 1450 0 1 {name=l160 sel=true lab=fixref_src}
C {lab_pin.sym} 700 1420 0 0 {name=l161 sel=true lab=vss}
T {0.15 V at tt, 0.23 V at the top code} 830 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1420 0 0 {name=MO7 L=2 W=23.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1390 0 1 {name=l162 sel=true lab=fixref_src}
C {lab_pin.sym} 1220 1420 0 0 {name=l163 sel=true lab=fixref}
C {lab_pin.sym} 1260 1450 0 1 {name=l164 sel=true lab=fixref}
C {lab_pin.sym} 1260 1420 0 1 {name=l165 sel=true lab=vdd}
T {PMOS reference, low density for headroom} 1350 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1420 0 0 {name=ROF1 L=13.63 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1390 0 1 {name=l166 sel=true lab=vdd}
C {lab_pin.sym} 1760 1450 0 1 {name=l167 sel=true lab=fold1_src}
C {lab_pin.sym} 1740 1420 0 0 {name=l168 sel=true lab=vss}
T {degeneration, 0.15 V at tt} 1870 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 1420 0 0 {name=MOF1 L=2 W=138.24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 1390 0 1 {name=l169 sel=true lab=fold1_src}
C {lab_pin.sym} 2260 1420 0 0 {name=l170 sel=true lab=fixref}
C {lab_pin.sym} 2300 1450 0 1 {name=l171 sel=true lab=fold1}
C {lab_pin.sym} 2300 1420 0 1 {name=l172 sel=true lab=vdd}
T {fb x tail, holds the pair drain near vdd - 0.5 V} 2390 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1420 0 0 {name=MOF1C L=0.5 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1390 0 1 {name=l173 sel=true lab=fold1}
C {lab_pin.sym} 2780 1420 0 0 {name=l174 sel=true lab=pcasc}
C {lab_pin.sym} 2820 1450 0 1 {name=l175 sel=true lab=n1}
C {lab_pin.sym} 2820 1420 0 1 {name=l176 sel=true lab=vdd}
T {cascode at the common density} 2910 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1680 0 0 {name=ROF2 L=13.63 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1650 0 1 {name=l177 sel=true lab=vdd}
C {lab_pin.sym} 200 1710 0 1 {name=l178 sel=true lab=fold2_src}
C {lab_pin.sym} 180 1680 0 0 {name=l179 sel=true lab=vss}
T {degeneration, 0.15 V at tt} 310 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1680 0 0 {name=MOF2 L=2 W=138.24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l180 sel=true lab=fold2_src}
C {lab_pin.sym} 700 1680 0 0 {name=l181 sel=true lab=fixref}
C {lab_pin.sym} 740 1710 0 1 {name=l182 sel=true lab=fold2}
C {lab_pin.sym} 740 1680 0 1 {name=l183 sel=true lab=vdd}
T {fb x tail, holds the pair drain near vdd - 0.5 V} 830 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1680 0 0 {name=MOF2C L=0.5 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1650 0 1 {name=l184 sel=true lab=fold2}
C {lab_pin.sym} 1220 1680 0 0 {name=l185 sel=true lab=pcasc}
C {lab_pin.sym} 1260 1710 0 1 {name=l186 sel=true lab=fold}
C {lab_pin.sym} 1260 1680 0 1 {name=l187 sel=true lab=vdd}
T {cascode at the common density} 1350 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1680 0 0 {name=MO10 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1650 0 1 {name=l188 sel=true lab=n1}
C {lab_pin.sym} 1740 1680 0 0 {name=l189 sel=true lab=n1}
C {lab_pin.sym} 1780 1710 0 1 {name=l190 sel=true lab=vss}
C {lab_pin.sym} 1780 1680 0 1 {name=l191 sel=true lab=vss}
T {turns the z half around, no match needed} 1870 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1680 0 0 {name=MO11 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1650 0 1 {name=l192 sel=true lab=fold}
C {lab_pin.sym} 2260 1680 0 0 {name=l193 sel=true lab=n1}
C {lab_pin.sym} 2300 1710 0 1 {name=l194 sel=true lab=vss}
C {lab_pin.sym} 2300 1680 0 1 {name=l195 sel=true lab=vss}
T {z half into the fold, L for output resistance} 2390 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 1680 0 0 {name=ROFX L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1650 0 1 {name=l196 sel=true lab=vdd}
C {lab_pin.sym} 2800 1710 0 1 {name=l197 sel=true lab=fix_mid_src}
C {lab_pin.sym} 2780 1680 0 0 {name=l198 sel=true lab=vss}
T {degeneration, 0.15 V at tt} 2910 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1940 0 0 {name=MOFX L=2 W=46.08 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l199 sel=true lab=fix_mid_src}
C {lab_pin.sym} 180 1940 0 0 {name=l200 sel=true lab=fixref}
C {lab_pin.sym} 220 1970 0 1 {name=l201 sel=true lab=fix_mid}
C {lab_pin.sym} 220 1940 0 1 {name=l202 sel=true lab=vdd}
T {standing current of the fold} 310 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1940 0 0 {name=MOFXC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1910 0 1 {name=l203 sel=true lab=fix_mid}
C {lab_pin.sym} 700 1940 0 0 {name=l204 sel=true lab=pcasc}
C {lab_pin.sym} 740 1970 0 1 {name=l205 sel=true lab=fold}
C {lab_pin.sym} 740 1940 0 1 {name=l206 sel=true lab=vdd}
T {cascode at the common density} 830 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1940 0 0 {name=MO13 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1910 0 1 {name=l207 sel=true lab=fold}
C {lab_pin.sym} 1220 1940 0 0 {name=l208 sel=true lab=fold}
C {lab_pin.sym} 1260 1970 0 1 {name=l209 sel=true lab=fold_src}
C {lab_pin.sym} 1260 1940 0 1 {name=l210 sel=true lab=vss}
T {fold diode, small gate for a fast pole} 1350 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 1940 0 0 {name=RO13 L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1910 0 1 {name=l211 sel=true lab=fold_src}
C {lab_pin.sym} 1760 1970 0 1 {name=l212 sel=true lab=vss}
C {lab_pin.sym} 1740 1940 0 0 {name=l213 sel=true lab=vss}
T {0.15 V sets the copy match} 1870 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 1940 0 0 {name=ROOP L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 1910 0 1 {name=l214 sel=true lab=vdd}
C {lab_pin.sym} 2280 1970 0 1 {name=l215 sel=true lab=op_mid_src}
C {lab_pin.sym} 2260 1940 0 0 {name=l216 sel=true lab=vss}
T {degeneration, 0.15 V at tt} 2390 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1940 0 0 {name=MOOP L=2 W=46.08 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1910 0 1 {name=l217 sel=true lab=op_mid_src}
C {lab_pin.sym} 2780 1940 0 0 {name=l218 sel=true lab=fixref}
C {lab_pin.sym} 2820 1970 0 1 {name=l219 sel=true lab=op_mid}
C {lab_pin.sym} 2820 1940 0 1 {name=l220 sel=true lab=vdd}
T {standing current of o, large for matching} 2910 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MOOPC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l221 sel=true lab=op_mid}
C {lab_pin.sym} 180 2200 0 0 {name=l222 sel=true lab=pcasc}
C {lab_pin.sym} 220 2230 0 1 {name=l223 sel=true lab=o}
C {lab_pin.sym} 220 2200 0 1 {name=l224 sel=true lab=vdd}
T {cascode at the common density} 310 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MOOC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 0 1 {name=l225 sel=true lab=o}
C {lab_pin.sym} 700 2200 0 0 {name=l226 sel=true lab=ncasc}
C {lab_pin.sym} 740 2230 0 1 {name=l227 sel=true lab=on_mid}
C {lab_pin.sym} 740 2200 0 1 {name=l228 sel=true lab=vss}
T {cascode, keeps the node loss low} 830 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2200 0 0 {name=MOON L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l229 sel=true lab=on_mid}
C {lab_pin.sym} 1220 2200 0 0 {name=l230 sel=true lab=fold}
C {lab_pin.sym} 1260 2230 0 1 {name=l231 sel=true lab=on_src}
C {lab_pin.sym} 1260 2200 0 1 {name=l232 sel=true lab=vss}
T {fold copy to o, ratio 1} 1350 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 2200 0 0 {name=ROON L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 2170 0 1 {name=l233 sel=true lab=on_src}
C {lab_pin.sym} 1760 2230 0 1 {name=l234 sel=true lab=vss}
C {lab_pin.sym} 1740 2200 0 0 {name=l235 sel=true lab=vss}
T {0.15 V, matched to RO13} 1870 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2280 2200 0 0 {name=ROOCP L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 2170 0 1 {name=l236 sel=true lab=vdd}
C {lab_pin.sym} 2280 2230 0 1 {name=l237 sel=true lab=ocp_mid_src}
C {lab_pin.sym} 2260 2200 0 0 {name=l238 sel=true lab=vss}
T {degeneration, 0.15 V at tt} 2390 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2200 0 0 {name=MOOCP L=2 W=46.08 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2170 0 1 {name=l239 sel=true lab=ocp_mid_src}
C {lab_pin.sym} 2780 2200 0 0 {name=l240 sel=true lab=fixref}
C {lab_pin.sym} 2820 2230 0 1 {name=l241 sel=true lab=ocp_mid}
C {lab_pin.sym} 2820 2200 0 1 {name=l242 sel=true lab=vdd}
T {standing current of oc, large for matching} 2910 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2460 0 0 {name=MOOCPC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l243 sel=true lab=ocp_mid}
C {lab_pin.sym} 180 2460 0 0 {name=l244 sel=true lab=pcasc}
C {lab_pin.sym} 220 2490 0 1 {name=l245 sel=true lab=oc}
C {lab_pin.sym} 220 2460 0 1 {name=l246 sel=true lab=vdd}
T {cascode at the common density} 310 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2460 0 0 {name=MOOCC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2430 0 1 {name=l247 sel=true lab=oc}
C {lab_pin.sym} 700 2460 0 0 {name=l248 sel=true lab=ncasc}
C {lab_pin.sym} 740 2490 0 1 {name=l249 sel=true lab=ocn_mid}
C {lab_pin.sym} 740 2460 0 1 {name=l250 sel=true lab=vss}
T {cascode, keeps the node loss low} 830 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2460 0 0 {name=MOOCN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l251 sel=true lab=ocn_mid}
C {lab_pin.sym} 1220 2460 0 0 {name=l252 sel=true lab=fold}
C {lab_pin.sym} 1260 2490 0 1 {name=l253 sel=true lab=ocn_src}
C {lab_pin.sym} 1260 2460 0 1 {name=l254 sel=true lab=vss}
T {fold copy to oc, ratio 1} 1350 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 2460 0 0 {name=ROOCN L=43.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 2430 0 1 {name=l255 sel=true lab=ocn_src}
C {lab_pin.sym} 1760 2490 0 1 {name=l256 sel=true lab=vss}
C {lab_pin.sym} 1740 2460 0 0 {name=l257 sel=true lab=vss}
T {0.15 V, matched to RO13} 1870 2400 0 0 0.2 0.2 {}
