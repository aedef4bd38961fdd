v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
biquad_mux.sch  Filter input mux and calibration square
============================================} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=in}
C {ipin.sym} -200 20 0 0 {name=p4 lab=clk_ref}
C {ipin.sym} -200 60 0 0 {name=p5 lab=cal}
C {opin.sym} -200 100 0 0 {name=p6 lab=fin}
C {iopin.sym} -200 140 0 0 {name=p7 lab=vag}
T {clock input and cal inverters} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pad clock input, small load on the 100 Ohm pad} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk_ref}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {pad clock input} 110 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 0 0 1 {name=l10 lab=cal}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=calb}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {cal complement for the gates} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l13 lab=calb}
C {lab_pin.sym} 480 160 0 1 {name=l14 lab=cal}
C {lab_pin.sym} 520 190 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 160 0 1 {name=l16 lab=vss}
T {cal complement} 610 150 0 0 0.2 0.2 {}
T {gated square driver, floats while cal is low} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=pu}
C {lab_pin.sym} 20 420 0 1 {name=l20 lab=vdd}
T {stacked pair, under 0.2 ns edges into the lead network} 110 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=pu}
C {lab_pin.sym} -20 580 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 20 610 0 1 {name=l23 lab=drive}
C {lab_pin.sym} 20 580 0 1 {name=l24 lab=vdd}
T {enable, off while cal is low so no current flows from vag} 110 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l25 lab=drive}
C {lab_pin.sym} -20 740 0 0 {name=l26 lab=cal}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 20 740 0 1 {name=l28 lab=vss}
T {enable} 110 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 lab=pd}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 20 930 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l32 lab=vss}
T {half the PMOS width for equal edges} 110 890 0 0 0.2 0.2 {}
T {44:1 divider to vag with lead network} 500 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 460 0 0 {name=R1 L=431.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 430 0 1 {name=l33 lab=drive}
C {lab_pin.sym} 500 490 0 1 {name=l34 lab=tap}
C {lab_pin.sym} 480 460 0 1 {name=l35 lab=vss}
T {430 kOhm, 43 times R2, 2 uA peak from vag} 570 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 460 0 0 {name=C1 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l36 lab=drive}
C {lab_pin.sym} 800 490 0 1 {name=l37 lab=tap}
T {lead capacitor, about 160 fF, nulls the lags of the latch load, OTA1, X1 and the drawn core's wiring} 870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 660 0 0 {name=R2 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 630 0 1 {name=l38 lab=tap}
C {lab_pin.sym} 500 690 0 1 {name=l39 lab=vag}
C {lab_pin.sym} 480 660 0 1 {name=l40 lab=vss}
T {10 kOhm, 40 mVpp at 1.8 V} 570 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 660 0 0 {name=C2 model=cap_mim_m3_1 W=28.2 L=28.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l41 lab=tap}
C {lab_pin.sym} 800 690 0 1 {name=l42 lab=vss}
T {1.6 pF holds the edge overshoot near twice the step, and returns the edge charge to vss} 870 690 0 0 0.2 0.2 {}
T {transmission gates} 1100 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 420 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 390 0 1 {name=l43 lab=tap}
C {lab_pin.sym} 1080 420 0 1 {name=l44 lab=cal}
C {lab_pin.sym} 1120 450 0 1 {name=l45 lab=fin}
C {lab_pin.sym} 1120 420 0 1 {name=l46 lab=vss}
T {square to fin, lvt for vag at 0.81 V; under 10 kOhm at the slow corner} 1210 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 580 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l47 lab=tap}
C {lab_pin.sym} 1080 580 0 1 {name=l48 lab=calb}
C {lab_pin.sym} 1120 610 0 1 {name=l49 lab=fin}
C {lab_pin.sym} 1120 580 0 1 {name=l50 lab=vdd}
T {square to fin} 1210 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 740 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 710 0 1 {name=l51 lab=in}
C {lab_pin.sym} 1080 740 0 1 {name=l52 lab=calb}
C {lab_pin.sym} 1120 770 0 1 {name=l53 lab=fin}
C {lab_pin.sym} 1120 740 0 1 {name=l54 lab=vss}
T {in to fin, 0.7 kOhm at tt and 3.3 kOhm slow, beside the coil's 1 kOhm} 1210 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 900 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l55 lab=in}
C {lab_pin.sym} 1080 900 0 1 {name=l56 lab=cal}
C {lab_pin.sym} 1120 930 0 1 {name=l57 lab=fin}
C {lab_pin.sym} 1120 900 0 1 {name=l58 lab=vdd}
T {in to fin} 1210 890 0 0 0.2 0.2 {}
C {capa.sym} 1500 460 0 0 {name=cw_fin m=1 value=20f}
C {lab_pin.sym} 1500 430 0 1 {name=l59 lab=fin}
C {lab_pin.sym} 1500 490 0 1 {name=l60 lab=vss}
T {fin wiring to DVCCTA1 Y2} 1570 490 0 0 0.2 0.2 {}
