v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_mux.sch  Filter input mux and calibration square
====================================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 700 0 1 {name=p2 lab=vss}
C {ipin.sym} 4600 350 0 0 {name=p3 lab=in}
C {ipin.sym} 820 350 0 0 {name=p4 lab=clk_ref}
C {ipin.sym} 100 350 0 0 {name=p5 lab=cal}
C {opin.sym} 6000 580 0 0 {name=p6 lab=fin}
C {iopin.sym} 2600 580 0 1 {name=p7 lab=vag}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 250 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 450 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 230 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 470 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 350 3 0 {name=R1 L=431.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 170 3 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2760 470 0 0 {name=R2 L=9.08 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 470 0 0 {name=C2 model=cap_mim_m3_1 W=28.2 L=28.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 470 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 470 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 470 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4980 470 0 0 {name=M12 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 5600 640 0 0 {name=cw_fin m=1 value=20f}
C {lab_pin.sym} 380 250 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 450 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 315 0 1 {name=l3 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1100 250 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 450 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 315 0 1 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1720 165 0 1 {name=l7 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1720 535 0 1 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1800 100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 230 0 0 {name=l13 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1650 470 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2500 400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 260 0 0 {name=l16 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2740 470 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 395 0 0 {name=l18 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3750 470 0 0 {name=l19 sig_type=std_logic lab=cal}
C {lab_pin.sym} 3900 470 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4030 470 0 0 {name=l21 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4180 470 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4650 470 0 0 {name=l23 sig_type=std_logic lab=calb}
C {lab_pin.sym} 4800 470 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4930 470 0 0 {name=l25 sig_type=std_logic lab=cal}
C {lab_pin.sym} 5080 470 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {Clock input and cal inverters} 100 -90 0 0 0.4 0.4 {}
T {cal complement for the gates} 450 244.8 0 0 0.2 0.2 {}
T {cal complement} 450 444.8 0 0 0.2 0.2 {}
T {pad clock input, small load
on the 100 Ohm pad} 1170 239.6 0 0 0.2 0.2 {}
T {pad clock input} 1170 444.8 0 0 0.2 0.2 {}
T {Gated square driver, floats while cal is low} 1500 -90 0 0 0.4 0.4 {}
T {stacked pair, under 0.2 ns
edges into the lead network} 1870 89.6 0 0 0.2 0.2 {}
T {enable, off while cal is
low, so no current flows
from vag} 1870 214.4 0 0 0.2 0.2 {}
T {enable} 1870 464.8 0 0 0.2 0.2 {}
T {half the PMOS width for
equal edges} 1870 589.6 0 0 0.2 0.2 {}
T {44:1 divider to vag with lead network} 2300 -90 0 0 0.4 0.4 {}
T {lead capacitor, about 150 fF,
nulls the lags of the latch
load, OTA1, X1 and the drawn
core's wiring; 8.5 um puts the
detector's threshold within one
code step above 2.000 MHz at
the low-R-and-C corners} 2660 169.2 0 0 0.2 0.2 {}
T {430 kOhm, 43 times R2,
2 uA peak from vag} 2380 459.6 0 0 0.2 0.2 {}
T {10 kOhm, 40 mVpp at 1.8 V} 2930 464.8 0 0 0.2 0.2 {}
T {1.6 pF holds the edge
overshoot near twice the
step, and returns the edge
charge to vss} 3370 449.2 0 0 0.2 0.2 {}
T {Transmission gates} 3700 -90 0 0 0.4 0.4 {}
T {square to fin, lvt for vag
at 0.81 V, under 10 kOhm at
the slow corner} 4250 454.4 0 0 0.2 0.2 {}
T {in to fin, 0.7 kOhm at tt
and 3.3 kOhm slow, beside
the coil's 1 kOhm} 5150 454.4 0 0 0.2 0.2 {}
T {fin wiring to DVCCTA1 Y2} 5670 644.8 0 0 0.2 0.2 {}
N -100 0 300 0 {}
N 300 0 1020 0 {}
N 1020 0 1720 0 {}
N 1720 0 5700 0 {}
N -100 700 300 700 {}
N 300 700 1020 700 {}
N 1020 700 1720 700 {}
N 1720 700 3200 700 {}
N 3200 700 5600 700 {}
N 5600 700 5700 700 {}
N 300 0 300 220 {}
N 300 480 300 700 {}
N 300 250 380 250 {}
N 300 450 380 450 {}
N 100 350 230 350 {}
N 230 250 230 350 {}
N 230 250 260 250 {}
N 230 350 230 450 {}
N 230 450 260 450 {}
N 300 280 300 315 {}
N 300 315 300 350 {}
N 300 350 300 420 {}
N 1020 0 1020 220 {}
N 1020 480 1020 700 {}
N 1020 250 1100 250 {}
N 1020 450 1100 450 {}
N 820 350 950 350 {}
N 950 250 950 350 {}
N 950 250 980 250 {}
N 950 350 950 450 {}
N 950 450 980 450 {}
N 1020 280 1020 315 {}
N 1020 315 1020 350 {}
N 1020 350 1020 420 {}
N 1720 0 1720 70 {}
N 1720 630 1720 700 {}
N 1720 130 1720 165 {}
N 1720 165 1720 200 {}
N 1720 500 1720 535 {}
N 1720 535 1720 570 {}
N 1720 260 1720 350 {}
N 1720 350 1720 440 {}
N 1720 100 1800 100 {}
N 1720 230 1800 230 {}
N 1720 470 1800 470 {}
N 1720 600 1800 600 {}
N 1650 230 1680 230 {}
N 1650 470 1680 470 {}
N 1020 350 1560 350 {}
N 1560 100 1560 350 {}
N 1560 100 1680 100 {}
N 1560 350 1560 600 {}
N 1560 600 1680 600 {}
N 1720 350 2400 350 {}
N 2400 350 2470 350 {}
N 2400 170 2400 260 {}
N 2400 260 2400 350 {}
N 2400 170 2470 170 {}
N 2530 350 2600 350 {}
N 2530 170 2600 170 {}
N 2600 170 2600 350 {}
N 2500 370 2500 400 {}
N 2600 350 2760 350 {}
N 2760 350 2760 395 {}
N 2760 395 2760 440 {}
N 2760 500 2760 580 {}
N 2600 580 2760 580 {}
N 2760 350 3200 350 {}
N 3200 350 3200 440 {}
N 3200 500 3200 700 {}
N 3750 470 3780 470 {}
N 3820 470 3900 470 {}
N 4030 470 4060 470 {}
N 4100 470 4180 470 {}
N 3200 350 3820 350 {}
N 3820 350 4100 350 {}
N 4100 350 4100 440 {}
N 3820 350 3820 440 {}
N 4650 470 4680 470 {}
N 4720 470 4800 470 {}
N 4930 470 4960 470 {}
N 5000 470 5080 470 {}
N 4600 350 4720 350 {}
N 4720 350 5000 350 {}
N 5000 350 5000 440 {}
N 4720 350 4720 440 {}
N 3820 500 3820 580 {}
N 4100 500 4100 580 {}
N 4720 500 4720 580 {}
N 5000 500 5000 580 {}
N 3820 580 4100 580 {}
N 4100 580 4720 580 {}
N 4720 580 5000 580 {}
N 5000 580 5600 580 {}
N 5600 580 6000 580 {}
N 5600 580 5600 610 {}
N 5600 670 5600 700 {}
