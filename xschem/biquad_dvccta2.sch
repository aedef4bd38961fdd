v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_dvccta2.sch  DVCCTA with LP copy and plain OTA
====================================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 660 0 1 {name=p2 lab=vss}
C {ipin.sym} 3800 380 0 0 {name=p3 lab=vag}
C {ipin.sym} 100 440 0 0 {name=p4 lab=bias}
C {ipin.sym} 980 1540 0 0 {name=p5 lab=ibias}
C {ipin.sym} 2420 380 0 0 {name=p6 lab=y1}
C {ipin.sym} 2880 380 0 0 {name=p7 lab=y2}
C {opin.sym} 200 1430 0 0 {name=p8 lab=x}
C {ipin.sym} 3340 380 0 0 {name=p9 lab=xs}
C {opin.sym} 660 1430 0 1 {name=p10 lab=z}
C {opin.sym} 4800 1430 0 0 {name=p11 lab=o}
C {opin.sym} 5260 1430 0 0 {name=p12 lab=oc}
C {sky130_fd_pr/nfet_01v8.sym} 180 580 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 580 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 580 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 80 0 0 {name=RB1 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 180 0 0 {name=MB4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=RB2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 180 0 0 {name=MB5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MB6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 580 0 0 {name=RB3 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 80 0 0 {name=RB4 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 180 0 0 {name=MB7 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MB8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 580 0 0 {name=RB5 L=508.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 80 0 0 {name=RB6 L=340 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 180 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2710 580 0 0 {name=MD1[1:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3630 580 0 0 {name=MD2[1:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 380 0 0 {name=MD3[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 380 0 0 {name=MD4[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3860 380 0 0 {name=MD5[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 380 0 0 {name=MD6[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2960 80 0 0 {name=RD1 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 180 0 0 {name=MD7[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 80 0 0 {name=RD2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 180 0 0 {name=MD8[1:0] L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 280 2 1 {name=CD1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1180 0 0 {name=RXA1 L=20.675 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 1280 0 0 {name=MXA1[1:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 1380 0 0 {name=MXA2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1480 0 0 {name=MXA3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1580 0 0 {name=MXA4[3:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1680 0 0 {name=RXA2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1180 0 0 {name=RXB1 L=20.675 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1280 0 0 {name=MXB1[1:0] L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1380 0 0 {name=MXB2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1480 0 0 {name=MXB3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1580 0 0 {name=MXB4[3:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1680 0 0 {name=RXB2 L=41.35 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1680 0 0 {name=MO1[1:0] L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1580 0 0 {name=MOR[1:0] L=0.18 W=104 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2710 1680 0 0 {name=MO2[1:0] L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 1580 0 0 {name=MO4[1:0] L=0.18 W=104 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 1580 0 0 {name=MO5[1:0] L=0.18 W=104 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1680 0 0 {name=MO6 L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 1180 0 0 {name=RO2 L=43.675 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1280 0 0 {name=MO7 L=2 W=23.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 1180 0 0 {name=ROF1 L=4.544 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1280 0 0 {name=MOF1[1:0] L=1 W=51.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 1380 0 0 {name=MOF1C L=0.5 W=51.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3420 1180 0 0 {name=ROF2 L=4.544 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1280 0 0 {name=MOF2[1:0] L=1 W=51.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1380 0 0 {name=MOF2C L=0.5 W=51.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1680 0 0 {name=MO10[1:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1680 0 0 {name=MO11[1:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 1180 0 0 {name=ROFX L=14.374 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 1280 0 0 {name=MOFX[1:0] L=2 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 1380 0 0 {name=MOFXC L=0.5 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1580 0 0 {name=MO13[1:0] L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1480 0 0 {name=MO13C L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 1680 0 0 {name=RO13 L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 1280 0 0 {name=MOFB L=2 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 1580 0 0 {name=MOFS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 1180 0 0 {name=ROOP L=14.374 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 1280 0 0 {name=MOOP[1:0] L=2 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 1380 0 0 {name=MOOPC L=0.5 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 1480 0 0 {name=MOOC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 1580 0 0 {name=MOON[1:0] L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 1680 0 0 {name=ROON L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 5260 1180 0 0 {name=ROOCP L=14.374 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5240 1280 0 0 {name=MOOCP[1:0] L=2 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5240 1380 0 0 {name=MOOCPC L=0.5 W=34.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5240 1480 0 0 {name=MOOCC L=0.5 W=11.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5240 1580 0 0 {name=MOOCN[1:0] L=0.25 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 5260 1680 0 0 {name=ROOCN L=12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 660 130 0 1 {name=l1 sig_type=std_logic lab=pbias_src}
C {lab_pin.sym} 660 260 0 1 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 600 580 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 130 0 1 {name=l4 sig_type=std_logic lab=sink_src}
C {lab_pin.sym} 1120 260 0 1 {name=l5 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1120 530 0 1 {name=l6 sig_type=std_logic lab=nsink_src}
C {lab_pin.sym} 1580 130 0 1 {name=l7 sig_type=std_logic lab=ncg_src}
C {lab_pin.sym} 1580 260 0 1 {name=l8 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1580 530 0 1 {name=l9 sig_type=std_logic lab=ncasc_src}
C {lab_pin.sym} 1520 180 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2040 130 0 1 {name=l11 sig_type=std_logic lab=pcasc_src}
C {lab_pin.sym} 2040 260 0 1 {name=l12 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1980 580 0 0 {name=l13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2500 320 0 1 {name=l14 sig_type=std_logic lab=drive}
C {lab_pin.sym} 2960 130 0 1 {name=l15 sig_type=std_logic lab=load1_src}
C {lab_pin.sym} 2960 260 0 1 {name=l16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2730 490 0 1 {name=l17 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2670 580 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3880 130 0 1 {name=l19 sig_type=std_logic lab=load2_src}
C {lab_pin.sym} 3880 260 0 1 {name=l20 sig_type=std_logic lab=drive}
C {lab_pin.sym} 3650 490 0 1 {name=l21 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 3590 580 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 1230 0 1 {name=l23 sig_type=std_logic lab=xp_src}
C {lab_pin.sym} 200 1330 0 1 {name=l24 sig_type=std_logic lab=xp_mid}
C {lab_pin.sym} 200 1530 0 1 {name=l25 sig_type=std_logic lab=xn_mid}
C {lab_pin.sym} 200 1630 0 1 {name=l26 sig_type=std_logic lab=xn_src}
C {lab_pin.sym} 140 1280 0 0 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 140 1380 0 0 {name=l28 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 140 1480 0 0 {name=l29 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 140 1580 0 0 {name=l30 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 660 1230 0 1 {name=l31 sig_type=std_logic lab=zp_src}
C {lab_pin.sym} 660 1330 0 1 {name=l32 sig_type=std_logic lab=zp_mid}
C {lab_pin.sym} 660 1530 0 1 {name=l33 sig_type=std_logic lab=zn_mid}
C {lab_pin.sym} 660 1630 0 1 {name=l34 sig_type=std_logic lab=zn_src}
C {lab_pin.sym} 600 1280 0 0 {name=l35 sig_type=std_logic lab=drive}
C {lab_pin.sym} 600 1380 0 0 {name=l36 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 600 1480 0 0 {name=l37 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 600 1580 0 0 {name=l38 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1580 1230 0 1 {name=l39 sig_type=std_logic lab=fixref_src}
C {lab_pin.sym} 1580 1360 0 1 {name=l40 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 2040 1230 0 1 {name=l41 sig_type=std_logic lab=fold1_src}
C {lab_pin.sym} 2040 1460 0 1 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1980 1380 0 0 {name=l43 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2440 1580 0 0 {name=l44 sig_type=std_logic lab=z}
C {lab_pin.sym} 2900 1580 0 0 {name=l45 sig_type=std_logic lab=vag}
C {lab_pin.sym} 3420 1230 0 1 {name=l46 sig_type=std_logic lab=fold2_src}
C {lab_pin.sym} 3420 1460 0 1 {name=l47 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2500 1400 0 1 {name=l48 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 2960 1400 0 0 {name=l49 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 2730 1640 0 1 {name=l50 sig_type=std_logic lab=ota_s}
C {lab_pin.sym} 2670 1680 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3360 1280 0 0 {name=l52 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 3360 1380 0 0 {name=l53 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 3360 1680 0 0 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3880 1230 0 1 {name=l55 sig_type=std_logic lab=fix_mid_src}
C {lab_pin.sym} 3880 1330 0 1 {name=l56 sig_type=std_logic lab=fix_mid}
C {lab_pin.sym} 3880 1440 0 1 {name=l57 sig_type=std_logic lab=fold}
C {lab_pin.sym} 3880 1630 0 1 {name=l58 sig_type=std_logic lab=fold_src}
C {lab_pin.sym} 3820 1280 0 0 {name=l59 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 3820 1380 0 0 {name=l60 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 4800 1230 0 1 {name=l61 sig_type=std_logic lab=op_mid_src}
C {lab_pin.sym} 4800 1330 0 1 {name=l62 sig_type=std_logic lab=op_mid}
C {lab_pin.sym} 4800 1530 0 1 {name=l63 sig_type=std_logic lab=on_mid}
C {lab_pin.sym} 4800 1630 0 1 {name=l64 sig_type=std_logic lab=on_src}
C {lab_pin.sym} 4740 1280 0 0 {name=l65 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 4740 1380 0 0 {name=l66 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 5260 1230 0 1 {name=l68 sig_type=std_logic lab=ocp_mid_src}
C {lab_pin.sym} 5260 1330 0 1 {name=l69 sig_type=std_logic lab=ocp_mid}
C {lab_pin.sym} 5260 1530 0 1 {name=l70 sig_type=std_logic lab=ocn_mid}
C {lab_pin.sym} 5260 1630 0 1 {name=l71 sig_type=std_logic lab=ocn_src}
C {lab_pin.sym} 5200 1280 0 0 {name=l72 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 5200 1380 0 0 {name=l73 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 5200 1480 0 0 {name=l74 sig_type=std_logic lab=ncas_o}
C {lab_pin.sym} 5200 1580 0 0 {name=l75 sig_type=std_logic lab=fold}
C {lab_pin.sym} 300 580 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 580 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 580 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 80 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 180 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 80 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 580 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 80 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 180 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 480 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 580 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 80 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 180 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2830 580 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3750 580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 380 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 380 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 380 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 380 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 80 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 180 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 80 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 180 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1180 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1280 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1380 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1480 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1580 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1680 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1180 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1280 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1380 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1480 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1580 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1680 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1680 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2830 1680 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1580 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 1580 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1680 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1180 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1280 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1180 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1280 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1380 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 1180 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1280 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1380 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1680 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1680 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1180 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 1280 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1380 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1580 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1680 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 1180 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 1280 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 1380 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 1480 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 1580 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 1680 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5240 1180 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 1280 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5360 1380 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5360 1480 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 1580 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5240 1680 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1100 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1760 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1580 0 0 {name=l147 sig_type=std_logic lab=vag}
C {lab_pin.sym} 1220 1580 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1630 0 1 {name=l149 sig_type=std_logic lab=ibd}
C {lab_pin.sym} 3820 1480 0 0 {name=l150 sig_type=std_logic lab=ncas_o}
C {lab_pin.sym} 3980 1480 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 1530 0 1 {name=l152 sig_type=std_logic lab=fold_d}
C {lab_pin.sym} 4280 1280 0 0 {name=l153 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 4440 1280 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4340 1400 0 1 {name=l155 sig_type=std_logic lab=ncas_o}
C {lab_pin.sym} 4740 1580 0 0 {name=l156 sig_type=std_logic lab=fold}
N 200 610 200 660 {}
N 200 550 200 540 {}
N 200 540 150 540 {}
N 150 540 150 580 {}
N 150 580 160 580 {}
N 200 540 200 440 {}
N 200 440 100 440 {}
N 660 110 660 130 {}
N 660 130 660 150 {}
N 660 210 660 220 {}
N 660 220 660 260 {}
N 660 260 660 550 {}
N 660 50 660 0 {}
N 660 610 660 660 {}
N 660 210 660 220 {}
N 660 220 610 220 {}
N 610 220 610 180 {}
N 610 180 620 180 {}
N 620 580 600 580 {}
N 1120 110 1120 130 {}
N 1120 130 1120 150 {}
N 1120 210 1120 260 {}
N 1120 260 1120 440 {}
N 1120 440 1120 450 {}
N 1120 510 1120 530 {}
N 1120 530 1120 550 {}
N 1120 50 1120 0 {}
N 1120 610 1120 660 {}
N 660 220 1070 220 {}
N 1070 220 1070 180 {}
N 1070 180 1080 180 {}
N 1120 450 1120 440 {}
N 1120 440 1070 440 {}
N 1070 440 1070 480 {}
N 1070 480 1080 480 {}
N 1580 110 1580 130 {}
N 1580 130 1580 150 {}
N 1580 210 1580 260 {}
N 1580 260 1580 440 {}
N 1580 440 1580 450 {}
N 1580 510 1580 530 {}
N 1580 530 1580 550 {}
N 1580 50 1580 0 {}
N 1580 610 1580 660 {}
N 1540 180 1520 180 {}
N 1580 450 1580 440 {}
N 1580 440 1530 440 {}
N 1530 440 1530 480 {}
N 1530 480 1540 480 {}
N 2040 110 2040 130 {}
N 2040 130 2040 150 {}
N 2040 210 2040 220 {}
N 2040 220 2040 260 {}
N 2040 260 2040 550 {}
N 2040 50 2040 0 {}
N 2040 610 2040 660 {}
N 2040 210 2040 220 {}
N 2040 220 1990 220 {}
N 1990 220 1990 180 {}
N 1990 180 2000 180 {}
N 2000 580 1980 580 {}
N 2500 350 2500 320 {}
N 2460 380 2420 380 {}
N 2960 110 2960 130 {}
N 2960 130 2960 150 {}
N 2960 210 2960 220 {}
N 2960 220 2960 260 {}
N 2960 260 2960 330 {}
N 2960 330 2960 350 {}
N 2960 50 2960 0 {}
N 2960 210 2960 220 {}
N 2960 220 2910 220 {}
N 2910 220 2910 180 {}
N 2910 180 2920 180 {}
N 2920 380 2880 380 {}
N 2500 410 2500 430 {}
N 2500 430 2730 430 {}
N 2730 430 2960 430 {}
N 2960 430 2960 410 {}
N 2730 550 2730 490 {}
N 2730 490 2730 430 {}
N 2730 610 2730 660 {}
N 2690 580 2670 580 {}
N 3420 350 3420 330 {}
N 3420 330 2960 330 {}
N 3380 380 3340 380 {}
N 3880 110 3880 130 {}
N 3880 130 3880 150 {}
N 3880 210 3880 260 {}
N 3880 260 3880 330 {}
N 3880 330 3880 350 {}
N 3880 50 3880 0 {}
N 2960 220 3830 220 {}
N 3830 220 3830 180 {}
N 3830 180 3840 180 {}
N 3840 380 3800 380 {}
N 3420 410 3420 430 {}
N 3420 430 3650 430 {}
N 3650 430 3880 430 {}
N 3880 430 3880 410 {}
N 3650 550 3650 490 {}
N 3650 490 3650 430 {}
N 3650 610 3650 660 {}
N 3610 580 3590 580 {}
N 4340 250 4340 0 {}
N 4340 310 4340 330 {}
N 4340 330 3880 330 {}
N 200 1210 200 1230 {}
N 200 1230 200 1250 {}
N 200 1310 200 1330 {}
N 200 1330 200 1350 {}
N 200 1410 200 1430 {}
N 200 1430 200 1450 {}
N 200 1510 200 1530 {}
N 200 1530 200 1550 {}
N 200 1610 200 1630 {}
N 200 1630 200 1650 {}
N 200 1150 200 1100 {}
N 200 1710 200 1760 {}
N 160 1280 140 1280 {}
N 160 1380 140 1380 {}
N 160 1480 140 1480 {}
N 160 1580 140 1580 {}
N 660 1210 660 1230 {}
N 660 1230 660 1250 {}
N 660 1310 660 1330 {}
N 660 1330 660 1350 {}
N 660 1410 660 1430 {}
N 660 1430 660 1450 {}
N 660 1510 660 1530 {}
N 660 1530 660 1550 {}
N 660 1610 660 1630 {}
N 660 1630 660 1650 {}
N 660 1150 660 1100 {}
N 660 1710 660 1760 {}
N 620 1280 600 1280 {}
N 620 1380 600 1380 {}
N 620 1480 600 1480 {}
N 620 1580 600 1580 {}
N 1120 1710 1120 1760 {}
N 1580 1210 1580 1230 {}
N 1580 1230 1580 1250 {}
N 1580 1310 1580 1320 {}
N 1580 1320 1580 1360 {}
N 1580 1360 1580 1650 {}
N 1580 1150 1580 1100 {}
N 1580 1710 1580 1760 {}
N 1580 1310 1580 1320 {}
N 1580 1320 1530 1320 {}
N 1530 1320 1530 1280 {}
N 1530 1280 1540 1280 {}
N 1530 1680 1540 1680 {}
N 2040 1210 2040 1230 {}
N 2040 1230 2040 1250 {}
N 2040 1310 2040 1330 {}
N 2040 1330 2040 1350 {}
N 2040 1410 2040 1460 {}
N 2040 1460 2040 1640 {}
N 2040 1640 2040 1650 {}
N 2040 1150 2040 1100 {}
N 2040 1710 2040 1760 {}
N 1580 1320 1990 1320 {}
N 1990 1320 1990 1280 {}
N 1990 1280 2000 1280 {}
N 2000 1380 1980 1380 {}
N 2040 1650 2040 1640 {}
N 2040 1640 1990 1640 {}
N 1990 1640 1990 1680 {}
N 1990 1680 2000 1680 {}
N 2460 1580 2440 1580 {}
N 2920 1580 2900 1580 {}
N 2500 1550 2500 1400 {}
N 2500 1400 2500 1330 {}
N 2500 1330 2040 1330 {}
N 3420 1210 3420 1230 {}
N 3420 1230 3420 1250 {}
N 3420 1310 3420 1330 {}
N 3420 1330 3420 1350 {}
N 3420 1410 3420 1430 {}
N 3420 1430 3420 1460 {}
N 3420 1460 3420 1650 {}
N 3420 1150 3420 1100 {}
N 3420 1710 3420 1760 {}
N 2960 1550 2960 1400 {}
N 2960 1400 2960 1330 {}
N 2960 1330 3420 1330 {}
N 2500 1610 2500 1630 {}
N 2500 1630 2730 1630 {}
N 2730 1630 2960 1630 {}
N 2960 1630 2960 1610 {}
N 2730 1650 2730 1640 {}
N 2730 1640 2730 1630 {}
N 2730 1710 2730 1760 {}
N 2690 1680 2670 1680 {}
N 3380 1280 3360 1280 {}
N 3380 1380 3360 1380 {}
N 3380 1680 3360 1680 {}
N 3880 1210 3880 1230 {}
N 3880 1230 3880 1250 {}
N 3880 1310 3880 1330 {}
N 3880 1330 3880 1350 {}
N 3880 1410 3880 1430 {}
N 3880 1610 3880 1630 {}
N 3880 1630 3880 1650 {}
N 3880 1150 3880 1100 {}
N 3880 1710 3880 1760 {}
N 3840 1280 3820 1280 {}
N 3840 1380 3820 1380 {}
N 4800 1210 4800 1230 {}
N 4800 1230 4800 1250 {}
N 4800 1310 4800 1330 {}
N 4800 1330 4800 1350 {}
N 4800 1410 4800 1430 {}
N 4800 1430 4800 1450 {}
N 4800 1510 4800 1530 {}
N 4800 1530 4800 1550 {}
N 4800 1610 4800 1630 {}
N 4800 1630 4800 1650 {}
N 4800 1150 4800 1100 {}
N 4800 1710 4800 1760 {}
N 4760 1280 4740 1280 {}
N 4760 1380 4740 1380 {}
N 5260 1210 5260 1230 {}
N 5260 1230 5260 1250 {}
N 5260 1310 5260 1330 {}
N 5260 1330 5260 1350 {}
N 5260 1410 5260 1430 {}
N 5260 1430 5260 1450 {}
N 5260 1510 5260 1530 {}
N 5260 1530 5260 1550 {}
N 5260 1610 5260 1630 {}
N 5260 1630 5260 1650 {}
N 5260 1150 5260 1100 {}
N 5260 1710 5260 1760 {}
N 5220 1280 5200 1280 {}
N 5220 1380 5200 1380 {}
N 5220 1480 5200 1480 {}
N 5220 1580 5200 1580 {}
N 4290 1580 4300 1580 {}
N 200 580 300 580 {}
N 660 580 760 580 {}
N 2040 580 2140 580 {}
N 660 180 760 180 {}
N 1120 180 1220 180 {}
N 1120 480 1220 480 {}
N 1580 180 1680 180 {}
N 1580 480 1680 480 {}
N 2040 180 2140 180 {}
N 2730 580 2830 580 {}
N 3650 580 3750 580 {}
N 2500 380 2600 380 {}
N 2960 380 3060 380 {}
N 3880 380 3980 380 {}
N 3420 380 3520 380 {}
N 2960 180 3060 180 {}
N 3880 180 3980 180 {}
N 200 1280 300 1280 {}
N 200 1380 300 1380 {}
N 200 1480 300 1480 {}
N 200 1580 300 1580 {}
N 660 1280 760 1280 {}
N 660 1380 760 1380 {}
N 660 1480 760 1480 {}
N 660 1580 760 1580 {}
N 1120 1680 1220 1680 {}
N 2730 1680 2830 1680 {}
N 2500 1580 2600 1580 {}
N 2960 1580 3060 1580 {}
N 1580 1680 1680 1680 {}
N 1580 1280 1680 1280 {}
N 2040 1280 2140 1280 {}
N 2040 1380 2140 1380 {}
N 3420 1280 3520 1280 {}
N 3420 1380 3520 1380 {}
N 2040 1680 2140 1680 {}
N 3420 1680 3520 1680 {}
N 3880 1280 3980 1280 {}
N 3880 1380 3980 1380 {}
N 3880 1580 3980 1580 {}
N 4800 1280 4900 1280 {}
N 4800 1380 4900 1380 {}
N 4800 1480 4900 1480 {}
N 4800 1580 4900 1580 {}
N 5260 1280 5360 1280 {}
N 5260 1380 5360 1380 {}
N 5260 1480 5360 1480 {}
N 5260 1580 5360 1580 {}
N -100 0 660 0 {}
N 660 0 1120 0 {}
N 1120 0 1580 0 {}
N 1580 0 2040 0 {}
N 2040 0 2960 0 {}
N 2960 0 3880 0 {}
N 3880 0 4340 0 {}
N 4340 0 4780 0 {}
N -100 660 200 660 {}
N 200 660 660 660 {}
N 660 660 1120 660 {}
N 1120 660 1580 660 {}
N 1580 660 2040 660 {}
N 2040 660 2730 660 {}
N 2730 660 3650 660 {}
N 3650 660 4780 660 {}
N -100 1100 200 1100 {}
N 200 1100 660 1100 {}
N 660 1100 1580 1100 {}
N 1580 1100 2040 1100 {}
N 2040 1100 3420 1100 {}
N 3420 1100 3880 1100 {}
N 3880 1100 4340 1100 {}
N 4340 1100 4800 1100 {}
N -100 1760 200 1760 {}
N 200 1760 660 1760 {}
N 660 1760 1120 1760 {}
N 1120 1760 1580 1760 {}
N 1580 1760 2040 1760 {}
N 2040 1760 2730 1760 {}
N 2730 1760 3420 1760 {}
N 3420 1760 3880 1760 {}
N 3880 1760 4340 1760 {}
N 4340 1760 4800 1760 {}
N 980 1540 1120 1540 {}
N 1120 1540 1120 1550 {}
N 1120 1610 1120 1630 {}
N 1120 1630 1120 1650 {}
N 980 1540 980 1680 {}
N 980 1680 1080 1680 {}
N 1080 1580 1060 1580 {}
N 1120 1580 1220 1580 {}
N 1120 1540 1530 1540 {}
N 1530 1540 1530 1680 {}
N 3420 1430 3700 1430 {}
N 3700 1430 3880 1430 {}
N 3880 1430 3880 1440 {}
N 3880 1440 3880 1450 {}
N 3880 1510 3880 1530 {}
N 3880 1530 3880 1550 {}
N 3700 1430 3700 1580 {}
N 3700 1580 3840 1580 {}
N 3840 1480 3820 1480 {}
N 3880 1480 3980 1480 {}
N 3880 1430 4290 1430 {}
N 4290 1430 4290 1580 {}
N 4340 1100 4340 1250 {}
N 4300 1280 4280 1280 {}
N 4340 1280 4440 1280 {}
N 4340 1310 4340 1400 {}
N 4340 1400 4340 1480 {}
N 4340 1480 4340 1520 {}
N 4340 1520 4340 1550 {}
N 4340 1580 4390 1580 {}
N 4390 1580 4390 1520 {}
N 4390 1520 4340 1520 {}
N 4340 1610 4340 1760 {}
N 4340 1480 4760 1480 {}
N 4760 1580 4740 1580 {}
N 4800 1100 5260 1100 {}
N 5260 1100 5700 1100 {}
N 4800 1760 5260 1760 {}
N 5260 1760 5700 1760 {}
T {5 uA in, pin near 0.65 V, W/L
8 keeps tails out of triode} 350 569.6 0 0 0.2 0.2 {}
T {2.5 uA, one unit of the diode} 810 574.8 0 0 0.2 0.2 {}
T {2.5 uA for the PMOS cascode
level} 2190 569.6 0 0 0.2 0.2 {}
T {80 k, 0.2 V at 2.5 uA} 810 74.8 0 0 0.2 0.2 {}
T {PMOS unit, W/L 8 for 0.1 V
vdsat at ss} 810 169.6 0 0 0.2 0.2 {}
T {0.2 V, matches RB1} 1270 74.8 0 0 0.2 0.2 {}
T {one PMOS unit into the sink
diode} 1270 169.6 0 0 0.2 0.2 {}
T {sink diode, the centre 4/2 unit
of the x and z sink row} 1270 469.6 0 0 0.2 0.2 {}
T {0.2 V, as on every X-stage
sink} 1270 569.6 0 0 0.2 0.2 {}
T {0.2 V, matches RB1} 1730 74.8 0 0 0.2 0.2 {}
T {one PMOS unit for the NMOS
cascode level} 1730 169.6 0 0 0.2 0.2 {}
T {W/L 8 at 2.5 uA, the density
of every cascode} 1730 469.6 0 0 0.2 0.2 {}
T {0.6 V at tt, 0.5 V at ss -40 C} 1730 574.8 0 0 0.2 0.2 {}
T {0.4 V at tt, keeps the PMOS
cascode bias high for headroom
at 1.62 V} 2190 64.4 0 0 0.2 0.2 {}
T {PMOS cascode bias diode, W/L 8
at 2.5 uA} 2190 169.6 0 0 0.2 0.2 {}
T {tail, two 8/1 units ABBA with MD2,
W/L 4 for 0.1 V vdsat} 2880 574.8 0 0 0.2 0.2 {}
T {tail, two 8/1 units} 3800 574.8 0 0 0.2 0.2 {}
T {lvt in weak inversion, two 4/0.5
units ABBA with MD4} 2650 369.6 0 0 0.2 0.2 {}
T {Y pair, two 4/0.5 units} 3110 374.8 0 0 0.2 0.2 {}
T {X pair, two 4/0.5 units ABBA with MD6} 4030 374.8 0 0 0.2 0.2 {}
T {feedback from xs, two 4/0.5 units} 3570 369.6 0 0 0.2 0.2 {}
T {load degeneration, 0.2 V} 3110 74.8 0 0 0.2 0.2 {}
T {load diode, two 4/0.5 units ABBA
with MD8, small gate for a fast pole} 3110 164.4 0 0 0.2 0.2 {}
T {load degeneration, 0.2 V} 4030 74.8 0 0 0.2 0.2 {}
T {load, two 4/0.5 units} 4030 174.8 0 0 0.2 0.2 {}
T {290 fF, 48 deg on the X loop at
hot_lowv with the drawn core} 4490 269.6 0 0 0.2 0.2 {}
T {0.1 V drop at tt, short for
headroom at hot_lowv} 350 1169.6 0 0 0.2 0.2 {}
T {x source, two 8/1 units ABBA
with the z source} 350 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat,
saturated at hot_lowv to code
63} 350 1364.4 0 0 0.2 0.2 {}
T {cascode, short for little load
on x} 350 1469.6 0 0 0.2 0.2 {}
T {x sink, four 4/2 units, the
diode's unit so the ratio is 4} 350 1574.8 0 0 0.2 0.2 {}
T {0.2 V drop, matched} 350 1674.8 0 0 0.2 0.2 {}
T {0.1 V drop at tt, short for
headroom at hot_lowv} 810 1169.6 0 0 0.2 0.2 {}
T {z source, two 8/1 units} 810 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat,
saturated at hot_lowv to code
63} 810 1364.4 0 0 0.2 0.2 {}
T {cascode, short for little load
on x} 810 1469.6 0 0 0.2 0.2 {}
T {z sink, four 4/2 units} 810 1574.8 0 0 0.2 0.2 {}
T {0.2 V drop, matched} 810 1674.8 0 0 0.2 0.2 {}
T {ibias mirror input, two 24/1 units
ABBA with MO2, vdsat under 0.1 V} 1270 1669.6 0 0 0.2 0.2 {}
T {gate on vag, keeps ibd near ota_s so
the tail ratio holds over temperature,
two 104/0.18 units as the pair} 1270 1564.4 0 0 0.2 0.2 {}
T {tail, two 24/1 units, 1:1} 2880 1674.8 0 0 0.2 0.2 {}
T {pair in weak inversion, gm/I holds
over temperature, two 104/0.18 units
ABBA, area for the lp offset} 2650 1564.4 0 0 0.2 0.2 {}
T {pair, two 104/0.18 units} 3110 1574.8 0 0 0.2 0.2 {}
T {ibias share, so every standing
current follows the code} 1730 1669.6 0 0 0.2 0.2 {}
T {0.08 V at tt, about twice that
at hot_lowv top code} 1730 1169.6 0 0 0.2 0.2 {}
T {PMOS reference, low density
for headroom} 1730 1269.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 2190 1174.8 0 0 0.2 0.2 {}
T {fb x tail at 0.85 ibias, two
51.84/1 units ABBA} 2190 1264.4 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 2190 1369.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 3570 1174.8 0 0 0.2 0.2 {}
T {fb x tail, two 51.84/1 units} 3570 1264.4 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 3570 1369.6 0 0 0.2 0.2 {}
T {small fast mirror, two 2/0.5 units
ABBA with MO11} 2190 1669.6 0 0 0.2 0.2 {}
T {z half into the fold, two units} 3570 1669.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 4030 1174.8 0 0 0.2 0.2 {}
T {fix branch, 0.3 ibias standing,
two 34.56/2 units ABCCBA with
the outputs} 4030 1264.4 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 4030 1369.6 0 0 0.2 0.2 {}
T {fold diode under MO13C, two 6/0.25
units ABCCBA with the copies} 4030 1569.6 0 0 0.2 0.2 {}
T {cascode on ncas_o, diode drain at
the drain voltage of the copies} 4030 1469.6 0 0 0.2 0.2 {}
T {follower current from fixref} 4490 1274.8 0 0 0.2 0.2 {}
T {PMOS follower of fold, sets
ncas_o for MO13C, MOOC, MOOCC} 4490 1569.6 0 0 0.2 0.2 {}
T {degeneration for the lp copy's
match, mirror pole still high} 4030 1669.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 4950 1174.8 0 0 0.2 0.2 {}
T {standing current of o, two units} 4950 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 4950 1369.6 0 0 0.2 0.2 {}
T {cascode on ncas_o like MO13C,
keeps the node loss low} 4950 1469.6 0 0 0.2 0.2 {}
T {fold copy to o, two units, ratio 1} 4950 1574.8 0 0 0.2 0.2 {}
T {matched to RO13} 4950 1674.8 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 5410 1174.8 0 0 0.2 0.2 {}
T {standing current of oc, two units} 5410 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 5410 1369.6 0 0 0.2 0.2 {}
T {cascode on ncas_o like MO13C,
keeps the node loss low} 5410 1469.6 0 0 0.2 0.2 {}
T {fold copy to oc, two units, ratio 1} 5410 1574.8 0 0 0.2 0.2 {}
T {matched to RO13} 5410 1674.8 0 0 0.2 0.2 {}
T {Bias generator} 100 -90 0 0 0.4 0.4 {}
T {DVCC input stage} 2400 -90 0 0 0.4 0.4 {}
T {X and Z outputs} 100 1010 0 0 0.4 0.4 {}
T {OTA} 1020 1010 0 0 0.4 0.4 {}
T {o and oc copies} 4700 1010 0 0 0.4 0.4 {}
