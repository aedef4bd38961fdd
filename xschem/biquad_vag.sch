v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_vag.sch  Analog ground vdd/2, divider and buffer
====================================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 1100 0 1 {name=p2 lab=vss}
C {ipin.sym} 1700 1650 0 0 {name=p3 lab=en}
C {ipin.sym} 100 1650 0 0 {name=p4 lab=ib_vag}
C {opin.sym} 7100 540 0 0 {name=p5 lab=vag}
C {ipin.sym} 1440 620 0 0 {name=p6 lab=vag_sense}
C {sky130_fd_pr/pfet_01v8.sym} 180 80 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 180 0 0 {name=RA1 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 280 0 0 {name=RA2 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 380 0 0 {name=RA3 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 480 0 0 {name=RA4 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 600 0 0 {name=RB1 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 700 0 0 {name=RB2 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=RB3 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=RB4 L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 1000 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 480 0 0 {name=CT1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CT2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1800 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1000 0 0 {name=MT1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=MT2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MT3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1000 0 0 {name=MT4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 1000 0 0 {name=MK1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4340 1000 0 0 {name=MK2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1000 0 0 {name=MK3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1000 0 0 {name=MK4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 620 0 0 {name=MI1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 620 0 0 {name=MI2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 100 0 0 {name=ML1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 100 0 0 {name=ML2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 320 0 0 {name=MH1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 320 0 0 {name=MH2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 100 0 0 {name=MM1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 100 0 0 {name=MM2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 320 0 0 {name=MC1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 320 0 0 {name=MC2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 100 0 0 {name=MFB1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 320 0 0 {name=MF1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 100 0 0 {name=MO1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4340 100 0 0 {name=MO2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 100 0 0 {name=MO3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 100 0 0 {name=MO4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 760 0 0 {name=CD1 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 760 0 0 {name=CD2 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 760 0 0 {name=CD3 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 760 0 0 {name=CD4 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 760 0 0 {name=CD5 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 760 0 0 {name=CD6 W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1500 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1800 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1800 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2740 1500 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1800 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3460 1800 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 80 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 280 80 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 280 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 380 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 1000 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 1000 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 130 0 0 {name=l13 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 200 230 0 0 {name=l14 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 200 330 0 0 {name=l15 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 200 430 0 0 {name=l16 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 200 650 0 0 {name=l17 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 200 750 0 0 {name=l18 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 200 850 0 0 {name=l19 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 200 950 0 0 {name=l20 sig_type=std_logic lab=rbot}
C {lab_pin.sym} 800 540 0 1 {name=l21 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1640 100 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 210 0 1 {name=l24 sig_type=std_logic lab=d}
C {lab_pin.sym} 1640 320 0 1 {name=l25 sig_type=std_logic lab=d}
C {lab_pin.sym} 1920 320 0 1 {name=l26 sig_type=std_logic lab=d}
C {lab_pin.sym} 1920 450 0 1 {name=l27 sig_type=std_logic lab=e}
C {lab_pin.sym} 1640 620 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 100 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 2560 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2690 100 0 0 {name=l31 sig_type=std_logic lab=d}
C {lab_pin.sym} 2840 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 210 0 1 {name=l33 sig_type=std_logic lab=h}
C {lab_pin.sym} 2410 320 0 0 {name=l34 sig_type=std_logic lab=e}
C {lab_pin.sym} 2560 320 0 1 {name=l35 sig_type=std_logic lab=h}
C {lab_pin.sym} 2690 320 0 0 {name=l36 sig_type=std_logic lab=e}
C {lab_pin.sym} 2840 320 0 1 {name=l37 sig_type=std_logic lab=h}
C {lab_pin.sym} 2410 620 0 0 {name=l38 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2560 620 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 705 0 1 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1490 1000 0 0 {name=l41 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 1640 1000 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 1000 0 0 {name=l43 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 1920 1000 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 1000 0 0 {name=l45 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 2200 1000 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2330 1000 0 0 {name=l47 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 2480 1000 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3350 100 0 0 {name=l49 sig_type=std_logic lab=d}
C {lab_pin.sym} 3500 100 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 320 0 1 {name=l51 sig_type=std_logic lab=fo}
C {lab_pin.sym} 3340 385 0 0 {name=l52 sig_type=std_logic lab=g}
C {lab_pin.sym} 3420 170 0 0 {name=l53 sig_type=std_logic lab=fo}
C {lab_pin.sym} 4160 100 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4010 1000 0 0 {name=l55 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 4160 1000 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4290 100 0 0 {name=l57 sig_type=std_logic lab=fo}
C {lab_pin.sym} 4440 100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4290 1000 0 0 {name=l59 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 4440 1000 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4570 100 0 0 {name=l61 sig_type=std_logic lab=fo}
C {lab_pin.sym} 4720 100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4570 1000 0 0 {name=l63 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 4720 1000 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4850 100 0 0 {name=l65 sig_type=std_logic lab=fo}
C {lab_pin.sym} 5000 100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4850 1000 0 0 {name=l67 sig_type=std_logic lab=ib_vag}
C {lab_pin.sym} 5000 1000 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1400 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1900 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1800 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 1800 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1220 1800 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 1500 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 1800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1590 0 1 {name=l77 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2760 1580 0 1 {name=l78 sig_type=std_logic lab=fo}
C {lab_pin.sym} 2690 1500 0 0 {name=l79 sig_type=std_logic lab=en}
C {lab_pin.sym} 2840 1500 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1720 0 1 {name=l81 sig_type=std_logic lab=vag}
C {lab_pin.sym} 2840 1800 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 1720 0 1 {name=l83 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3560 1800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Divider} 100 -90 0 0 0.4 0.4 {}
T {top switch, 2 kOhm, close to
MDN} 370 69.6 0 0 0.2 0.2 {}
T {bottom switch, 2 kOhm} 370 994.8 0 0 0.2 0.2 {}
T {upper half, 4 x 112.5 um,
450 kOhm for 2 uA} 370 319.6 0 0 0.2 0.2 {}
T {lower half, same segments} 370 744.8 0 0 0.2 0.2 {}
T {AC ground for MI2, 0.3 pF
keeps the tap at 0.1 us} 870 469.6 0 0 0.2 0.2 {}
T {other half, so tap follows
vdd/2 at any frequency} 870 589.6 0 0 0.2 0.2 {}
T {First stage} 1400 -90 0 0 0.4 0.4 {}
T {load diode unit, 2.5 uA, L = 1
for matching} 1990 89.6 0 0 0.2 0.2 {}
T {shift unit in its own well,
drops what MF drops} 1990 309.6 0 0 0.2 0.2 {}
T {feedback input, low VT fits
below 0.81 V} 1710 609.6 0 0 0.2 0.2 {}
T {load mirror unit} 2910 94.8 0 0 0.2 0.2 {}
T {cascode unit, holds h at d
for the mirror} 2910 309.6 0 0 0.2 0.2 {}
T {reference input, W = 8
keeps g light} 2630 609.6 0 0 0.2 0.2 {}
T {tail unit, 10 uA in all} 2550 994.8 0 0 0.2 0.2 {}
T {Follower and output} 3300 -90 0 0 0.4 0.4 {}
T {follower bias, two load units,
so fo turns the outputs off
fast at start-up} 3570 84.4 0 0 0.2 0.2 {}
T {follower in its own well,
keeps the output gates off g} 3570 309.6 0 0 0.2 0.2 {}
T {output unit, load density,
so fo sits at d} 5070 89.6 0 0 0.2 0.2 {}
T {sink unit, 10 uA in all covers
the 4 uA calibration peak} 5070 989.6 0 0 0.2 0.2 {}
T {20 pF, six of them hold 300
Ohm above the loop crossover} 6670 749.6 0 0 0.2 0.2 {}
T {Bias from ib_vag} 100 1310 0 0 0.4 0.4 {}
T {diode unit, 2.5 uA, L = 2
for matching} 750 1789.6 0 0 0.2 0.2 {}
T {pulls the bias gates low} 1290 1794.8 0 0 0.2 0.2 {}
T {Enable} 1650 1310 0 0 0.4 0.4 {}
T {en inverter, minimum size} 2110 1494.8 0 0 0.2 0.2 {}
T {en inverter, minimum size} 2110 1794.8 0 0 0.2 0.2 {}
T {pulls the output gates to vdd} 2910 1494.8 0 0 0.2 0.2 {}
T {discharges vag while disabled} 2910 1794.8 0 0 0.2 0.2 {}
T {starts tap at 0 V, so vag
follows the divider ramp} 3630 1789.6 0 0 0.2 0.2 {}
N -100 0 200 0 {}
N 200 0 700 0 {}
N 700 0 1560 0 {}
N 1560 0 1840 0 {}
N 1840 0 2480 0 {}
N 2480 0 2760 0 {}
N 2760 0 3420 0 {}
N 3420 0 4080 0 {}
N 4080 0 4360 0 {}
N 4360 0 4640 0 {}
N 4640 0 4920 0 {}
N 4920 0 6900 0 {}
N -100 1100 200 1100 {}
N 200 1100 700 1100 {}
N 700 1100 1560 1100 {}
N 1560 1100 1840 1100 {}
N 1840 1100 2120 1100 {}
N 2120 1100 2400 1100 {}
N 2400 1100 3420 1100 {}
N 3420 1100 4080 1100 {}
N 4080 1100 4360 1100 {}
N 4360 1100 4640 1100 {}
N 4640 1100 4920 1100 {}
N 4920 1100 5500 1100 {}
N 5500 1100 5700 1100 {}
N 5700 1100 5900 1100 {}
N 5900 1100 6100 1100 {}
N 6100 1100 6300 1100 {}
N 6300 1100 6500 1100 {}
N 6500 1100 6900 1100 {}
N 200 0 200 50 {}
N 130 80 160 80 {}
N 200 80 280 80 {}
N 200 1030 200 1100 {}
N 130 1000 160 1000 {}
N 200 1000 280 1000 {}
N 200 110 200 130 {}
N 200 130 200 150 {}
N 200 210 200 230 {}
N 200 230 200 250 {}
N 200 310 200 330 {}
N 200 330 200 350 {}
N 200 410 200 430 {}
N 200 430 200 450 {}
N 200 510 200 540 {}
N 200 540 200 570 {}
N 200 630 200 650 {}
N 200 650 200 670 {}
N 200 730 200 750 {}
N 200 750 200 770 {}
N 200 830 200 850 {}
N 200 850 200 870 {}
N 200 930 200 950 {}
N 200 950 200 970 {}
N 700 0 700 450 {}
N 700 510 700 540 {}
N 700 540 700 570 {}
N 700 630 700 1100 {}
N 200 540 700 540 {}
N 700 540 800 540 {}
N 1560 0 1560 70 {}
N 1560 100 1640 100 {}
N 1510 160 1560 160 {}
N 1510 100 1510 160 {}
N 1510 100 1520 100 {}
N 1560 130 1560 160 {}
N 1560 160 1560 210 {}
N 1560 210 1560 290 {}
N 1840 0 1840 70 {}
N 1840 100 1920 100 {}
N 1790 160 1840 160 {}
N 1790 100 1790 160 {}
N 1790 100 1800 100 {}
N 1840 130 1840 160 {}
N 1840 160 1840 210 {}
N 1840 210 1840 290 {}
N 1560 210 1840 210 {}
N 1840 210 1920 210 {}
N 1560 320 1640 320 {}
N 1510 380 1560 380 {}
N 1510 320 1510 380 {}
N 1510 320 1520 320 {}
N 1560 350 1560 380 {}
N 1560 380 1560 450 {}
N 1840 320 1920 320 {}
N 1790 380 1840 380 {}
N 1790 320 1790 380 {}
N 1790 320 1800 320 {}
N 1840 350 1840 380 {}
N 1840 380 1840 450 {}
N 1560 450 1840 450 {}
N 1840 450 1920 450 {}
N 1560 450 1560 590 {}
N 1440 620 1520 620 {}
N 1560 620 1640 620 {}
N 2480 0 2480 70 {}
N 2410 100 2440 100 {}
N 2480 100 2560 100 {}
N 2480 130 2480 210 {}
N 2480 210 2480 290 {}
N 2760 0 2760 70 {}
N 2690 100 2720 100 {}
N 2760 100 2840 100 {}
N 2760 130 2760 210 {}
N 2760 210 2760 290 {}
N 2480 210 2760 210 {}
N 2760 210 2840 210 {}
N 2410 320 2440 320 {}
N 2480 320 2560 320 {}
N 2480 350 2480 450 {}
N 2690 320 2720 320 {}
N 2760 320 2840 320 {}
N 2760 350 2760 450 {}
N 2480 450 2480 590 {}
N 2410 620 2440 620 {}
N 2480 620 2560 620 {}
N 1560 650 1560 760 {}
N 2480 650 2480 705 {}
N 2480 705 2480 760 {}
N 1560 760 1840 760 {}
N 1840 760 2120 760 {}
N 2120 760 2400 760 {}
N 2400 760 2480 760 {}
N 1560 760 1560 970 {}
N 1560 1030 1560 1100 {}
N 1490 1000 1520 1000 {}
N 1560 1000 1640 1000 {}
N 1840 760 1840 970 {}
N 1840 1030 1840 1100 {}
N 1770 1000 1800 1000 {}
N 1840 1000 1920 1000 {}
N 2120 760 2120 970 {}
N 2120 1030 2120 1100 {}
N 2050 1000 2080 1000 {}
N 2120 1000 2200 1000 {}
N 2400 760 2400 970 {}
N 2400 1030 2400 1100 {}
N 2330 1000 2360 1000 {}
N 2400 1000 2480 1000 {}
N 3420 0 3420 70 {}
N 3350 100 3380 100 {}
N 3420 100 3500 100 {}
N 3420 350 3420 1100 {}
N 3420 320 3500 320 {}
N 2480 450 2760 450 {}
N 2760 450 3340 450 {}
N 3340 385 3340 450 {}
N 3340 320 3340 385 {}
N 3340 320 3380 320 {}
N 3420 130 3420 170 {}
N 3420 170 3420 210 {}
N 3420 210 3420 290 {}
N 3420 210 4000 210 {}
N 4000 100 4000 210 {}
N 4000 100 4040 100 {}
N 4080 0 4080 70 {}
N 4080 100 4160 100 {}
N 4080 1030 4080 1100 {}
N 4010 1000 4040 1000 {}
N 4080 1000 4160 1000 {}
N 4080 130 4080 540 {}
N 4080 540 4080 970 {}
N 4360 0 4360 70 {}
N 4290 100 4320 100 {}
N 4360 100 4440 100 {}
N 4360 1030 4360 1100 {}
N 4290 1000 4320 1000 {}
N 4360 1000 4440 1000 {}
N 4360 130 4360 540 {}
N 4360 540 4360 970 {}
N 4640 0 4640 70 {}
N 4570 100 4600 100 {}
N 4640 100 4720 100 {}
N 4640 1030 4640 1100 {}
N 4570 1000 4600 1000 {}
N 4640 1000 4720 1000 {}
N 4640 130 4640 540 {}
N 4640 540 4640 970 {}
N 4920 0 4920 70 {}
N 4850 100 4880 100 {}
N 4920 100 5000 100 {}
N 4920 1030 4920 1100 {}
N 4850 1000 4880 1000 {}
N 4920 1000 5000 1000 {}
N 4920 130 4920 540 {}
N 4920 540 4920 970 {}
N 5500 540 5500 730 {}
N 5500 790 5500 1100 {}
N 5700 540 5700 730 {}
N 5700 790 5700 1100 {}
N 5900 540 5900 730 {}
N 5900 790 5900 1100 {}
N 6100 540 6100 730 {}
N 6100 790 6100 1100 {}
N 6300 540 6300 730 {}
N 6300 790 6300 1100 {}
N 6500 540 6500 730 {}
N 6500 790 6500 1100 {}
N 4080 540 4360 540 {}
N 4360 540 4640 540 {}
N 4640 540 4920 540 {}
N 4920 540 5500 540 {}
N 5500 540 5700 540 {}
N 5700 540 5900 540 {}
N 5900 540 6100 540 {}
N 6100 540 6300 540 {}
N 6300 540 6500 540 {}
N 6500 540 7100 540 {}
N -100 1400 1960 1400 {}
N 1960 1400 2760 1400 {}
N 2760 1400 4100 1400 {}
N -100 1900 320 1900 {}
N 320 1900 600 1900 {}
N 600 1900 1140 1900 {}
N 1140 1900 1960 1900 {}
N 1960 1900 2760 1900 {}
N 2760 1900 3480 1900 {}
N 3480 1900 4100 1900 {}
N 320 1830 320 1900 {}
N 320 1800 400 1800 {}
N 270 1740 320 1740 {}
N 270 1740 270 1800 {}
N 270 1800 280 1800 {}
N 320 1650 320 1740 {}
N 320 1740 320 1770 {}
N 600 1830 600 1900 {}
N 600 1800 680 1800 {}
N 550 1740 600 1740 {}
N 550 1740 550 1800 {}
N 550 1800 560 1800 {}
N 600 1650 600 1740 {}
N 600 1740 600 1770 {}
N 100 1650 320 1650 {}
N 320 1650 600 1650 {}
N 600 1650 1140 1650 {}
N 1140 1650 1140 1770 {}
N 1140 1830 1140 1900 {}
N 1070 1800 1100 1800 {}
N 1140 1800 1220 1800 {}
N 1960 1400 1960 1470 {}
N 1960 1830 1960 1900 {}
N 1960 1500 2040 1500 {}
N 1960 1800 2040 1800 {}
N 1700 1650 1890 1650 {}
N 1890 1500 1890 1650 {}
N 1890 1500 1920 1500 {}
N 1890 1650 1890 1800 {}
N 1890 1800 1920 1800 {}
N 1960 1530 1960 1590 {}
N 1960 1590 1960 1650 {}
N 1960 1650 1960 1770 {}
N 2760 1400 2760 1470 {}
N 2760 1530 2760 1580 {}
N 2690 1500 2720 1500 {}
N 2760 1500 2840 1500 {}
N 2760 1720 2760 1770 {}
N 2760 1830 2760 1900 {}
N 2760 1800 2840 1800 {}
N 3480 1720 3480 1770 {}
N 3480 1830 3480 1900 {}
N 3480 1800 3560 1800 {}
N 1960 1650 2690 1650 {}
N 2690 1650 2690 1800 {}
N 2690 1800 2720 1800 {}
N 2690 1650 3410 1650 {}
N 3410 1650 3410 1800 {}
N 3410 1800 3440 1800 {}
