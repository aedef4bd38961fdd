v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_dvccta1.sch  DVCCTA with BR copy and degenerated OTA
====================================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 660 0 1 {name=p2 lab=vss}
C {ipin.sym} 3800 380 0 0 {name=p3 lab=vag}
C {ipin.sym} 100 440 0 0 {name=p4 lab=bias}
C {ipin.sym} 100 1540 0 0 {name=p5 lab=ibias}
C {ipin.sym} 2420 380 0 0 {name=p6 lab=y1}
C {ipin.sym} 2880 380 0 0 {name=p7 lab=y2}
C {opin.sym} 4340 330 0 0 {name=p8 lab=x}
C {ipin.sym} 3340 380 0 0 {name=p9 lab=xs}
C {opin.sym} 4800 330 0 0 {name=p10 lab=z}
C {opin.sym} 3880 1430 0 0 {name=p11 lab=o}
C {opin.sym} 5260 330 0 0 {name=p12 lab=zc}
C {opin.sym} 4340 1430 0 0 {name=p13 lab=oc}
C {opin.sym} 4800 1430 0 0 {name=p14 lab=ocal}
C {sky130_fd_pr/nfet_01v8.sym} 180 580 0 0 {name=MB1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 580 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 580 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 80 0 0 {name=RB1 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 180 0 0 {name=MB4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=RB2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 180 0 0 {name=MB5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MB6[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 580 0 0 {name=RB3 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 80 0 0 {name=RB4 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 180 0 0 {name=MB7 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MB8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1580 580 0 0 {name=RB5 L=508.46 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 80 0 0 {name=RB6 L=340 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 180 0 0 {name=MB9 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2710 580 0 0 {name=MD1[1:0] L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3630 580 0 0 {name=MD2[1:0] L=8 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 380 0 0 {name=MD3[1:0] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 380 0 0 {name=MD4[1:0] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3860 380 0 0 {name=MD5[1:0] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 380 0 0 {name=MD6[1:0] L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2960 80 0 0 {name=RD1 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 180 0 0 {name=MD7[1:0] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 80 0 0 {name=RD2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 180 0 0 {name=MD8[1:0] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4340 80 0 0 {name=RXA1 L=84.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 180 0 0 {name=MXA1[1:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 280 0 0 {name=MXA2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 380 0 0 {name=MXA3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 480 0 0 {name=MXA4[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4340 580 0 0 {name=RXA2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 80 0 0 {name=RXB1 L=84.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 180 0 0 {name=MXB1[1:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 280 0 0 {name=MXB2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 380 0 0 {name=MXB3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 480 0 0 {name=MXB4[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 580 0 0 {name=RXB2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 5260 80 0 0 {name=RXC1 L=84.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5240 180 0 0 {name=MXC1[1:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5240 280 0 0 {name=MXC2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5240 380 0 0 {name=MXC3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5240 480 0 0 {name=MXC4[1:0] L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 5260 580 0 0 {name=RXC2 L=168.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 1680 0 0 {name=MO1[3:0] L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1680 0 0 {name=MO2[1:0] L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1680 0 0 {name=MO3[1:0] L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2040 1630 3 0 {name=RO1 L=77.02 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1580 0 0 {name=MO4[1:0] L=0.5 W=23.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 1580 0 0 {name=MO5[1:0] L=0.5 W=23.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1680 0 0 {name=MO6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 660 1180 0 0 {name=RO2 L=105.605 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1280 0 0 {name=MO7 L=2 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 1180 0 0 {name=ROF1 L=32.62 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1280 0 0 {name=MOF1[1:0] L=2 W=15.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1380 0 0 {name=MOF1C L=0.5 W=23.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 2960 1180 0 0 {name=ROF2 L=32.62 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1280 0 0 {name=MOF2[1:0] L=2 W=15.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 1380 0 0 {name=MOF2C L=0.5 W=23.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1680 0 0 {name=MO10[1:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1680 0 0 {name=MO11[1:0] L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3420 1180 0 0 {name=ROFX L=26.262 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1280 0 0 {name=MOFX[1:0] L=2 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1380 0 0 {name=MOFXC L=0.5 W=28.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1580 0 0 {name=MO13[1:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3420 1680 0 0 {name=RO13 L=52.525 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 1180 0 0 {name=ROOP L=26.262 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 1280 0 0 {name=MOOP[1:0] L=2 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 1380 0 0 {name=MOOPC L=0.5 W=28.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1480 0 0 {name=MOOC L=0.5 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3860 1580 0 0 {name=MOON[1:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3880 1680 0 0 {name=ROON L=52.525 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4340 1180 0 0 {name=ROOCP L=26.262 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 1280 0 0 {name=MOOCP[1:0] L=2 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 1380 0 0 {name=MOOCPC L=0.5 W=28.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1480 0 0 {name=MOOCC L=0.5 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1580 0 0 {name=MOOCN[1:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4340 1680 0 0 {name=ROOCN L=52.525 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 1180 0 0 {name=ROOCALP L=6.355 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 1280 0 0 {name=MOOCALP[7:0] L=2 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 1380 0 0 {name=MOOCALPC L=0.5 W=115.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 1480 0 0 {name=MOOCALC L=0.5 W=19.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4780 1580 0 0 {name=MOOCALN[7:0] L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 1680 0 0 {name=ROOCALN L=12.71 model=res_high_po_0p69 spiceprefix=X mult=1}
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
C {lab_pin.sym} 4340 130 0 1 {name=l23 sig_type=std_logic lab=xp_src}
C {lab_pin.sym} 4340 230 0 1 {name=l24 sig_type=std_logic lab=xp_mid}
C {lab_pin.sym} 4340 430 0 1 {name=l25 sig_type=std_logic lab=xn_mid}
C {lab_pin.sym} 4340 530 0 1 {name=l26 sig_type=std_logic lab=xn_src}
C {lab_pin.sym} 4280 180 0 0 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4280 280 0 0 {name=l28 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 4280 380 0 0 {name=l29 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 4280 480 0 0 {name=l30 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 4800 130 0 1 {name=l31 sig_type=std_logic lab=zp_src}
C {lab_pin.sym} 4800 230 0 1 {name=l32 sig_type=std_logic lab=zp_mid}
C {lab_pin.sym} 4800 430 0 1 {name=l33 sig_type=std_logic lab=zn_mid}
C {lab_pin.sym} 4800 530 0 1 {name=l34 sig_type=std_logic lab=zn_src}
C {lab_pin.sym} 4740 180 0 0 {name=l35 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4740 280 0 0 {name=l36 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 4740 380 0 0 {name=l37 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 4740 480 0 0 {name=l38 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 5260 130 0 1 {name=l39 sig_type=std_logic lab=zcp_src}
C {lab_pin.sym} 5260 230 0 1 {name=l40 sig_type=std_logic lab=zcp_mid}
C {lab_pin.sym} 5260 430 0 1 {name=l41 sig_type=std_logic lab=zcn_mid}
C {lab_pin.sym} 5260 530 0 1 {name=l42 sig_type=std_logic lab=zcn_src}
C {lab_pin.sym} 5200 180 0 0 {name=l43 sig_type=std_logic lab=drive}
C {lab_pin.sym} 5200 280 0 0 {name=l44 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 5200 380 0 0 {name=l45 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 5200 480 0 0 {name=l46 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 660 1230 0 1 {name=l47 sig_type=std_logic lab=fixref_src}
C {lab_pin.sym} 660 1360 0 1 {name=l48 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 1120 1230 0 1 {name=l49 sig_type=std_logic lab=fold1_src}
C {lab_pin.sym} 1120 1460 0 1 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 1380 0 0 {name=l51 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1520 1580 0 0 {name=l52 sig_type=std_logic lab=z}
C {lab_pin.sym} 2440 1580 0 0 {name=l53 sig_type=std_logic lab=vag}
C {lab_pin.sym} 2960 1230 0 1 {name=l54 sig_type=std_logic lab=fold2_src}
C {lab_pin.sym} 2960 1460 0 1 {name=l55 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1580 1400 0 1 {name=l56 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 2500 1400 0 0 {name=l57 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 1580 1630 0 0 {name=l58 sig_type=std_logic lab=ota_s1}
C {lab_pin.sym} 2500 1630 0 1 {name=l59 sig_type=std_logic lab=ota_s2}
C {lab_pin.sym} 2040 1670 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1680 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2440 1680 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2900 1280 0 0 {name=l63 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 2900 1380 0 0 {name=l64 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2900 1680 0 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3420 1230 0 1 {name=l66 sig_type=std_logic lab=fix_mid_src}
C {lab_pin.sym} 3420 1330 0 1 {name=l67 sig_type=std_logic lab=fix_mid}
C {lab_pin.sym} 3420 1460 0 1 {name=l68 sig_type=std_logic lab=fold}
C {lab_pin.sym} 3420 1630 0 1 {name=l69 sig_type=std_logic lab=fold_src}
C {lab_pin.sym} 3360 1280 0 0 {name=l70 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 3360 1380 0 0 {name=l71 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 3880 1230 0 1 {name=l72 sig_type=std_logic lab=op_mid_src}
C {lab_pin.sym} 3880 1330 0 1 {name=l73 sig_type=std_logic lab=op_mid}
C {lab_pin.sym} 3880 1530 0 1 {name=l74 sig_type=std_logic lab=on_mid}
C {lab_pin.sym} 3880 1630 0 1 {name=l75 sig_type=std_logic lab=on_src}
C {lab_pin.sym} 3820 1280 0 0 {name=l76 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 3820 1380 0 0 {name=l77 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 3820 1480 0 0 {name=l78 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 4340 1230 0 1 {name=l79 sig_type=std_logic lab=ocp_mid_src}
C {lab_pin.sym} 4340 1330 0 1 {name=l80 sig_type=std_logic lab=ocp_mid}
C {lab_pin.sym} 4340 1530 0 1 {name=l81 sig_type=std_logic lab=ocn_mid}
C {lab_pin.sym} 4340 1630 0 1 {name=l82 sig_type=std_logic lab=ocn_src}
C {lab_pin.sym} 4280 1280 0 0 {name=l83 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 4280 1380 0 0 {name=l84 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 4280 1480 0 0 {name=l85 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 4280 1580 0 0 {name=l86 sig_type=std_logic lab=fold}
C {lab_pin.sym} 4800 1230 0 1 {name=l87 sig_type=std_logic lab=ocalp_mid_src}
C {lab_pin.sym} 4800 1330 0 1 {name=l88 sig_type=std_logic lab=ocalp_mid}
C {lab_pin.sym} 4800 1530 0 1 {name=l89 sig_type=std_logic lab=ocaln_mid}
C {lab_pin.sym} 4800 1630 0 1 {name=l90 sig_type=std_logic lab=ocaln_src}
C {lab_pin.sym} 4740 1280 0 0 {name=l91 sig_type=std_logic lab=fixref}
C {lab_pin.sym} 4740 1380 0 0 {name=l92 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 4740 1480 0 0 {name=l93 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 4740 1580 0 0 {name=l94 sig_type=std_logic lab=fold}
C {lab_pin.sym} 300 580 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 580 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 80 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 180 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 80 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 580 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 80 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 180 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 480 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 580 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 80 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 180 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2830 580 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3750 580 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 380 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 380 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 380 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 380 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 80 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 180 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 80 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 180 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 80 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 180 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 280 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 380 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 480 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 580 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 80 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 180 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 280 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 380 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 480 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 580 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5240 80 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 180 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5360 280 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5360 380 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5360 480 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5240 580 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1680 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1680 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1680 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1580 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1580 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1680 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1180 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1280 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1180 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1380 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 1180 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 1280 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 1380 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1680 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 1680 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1180 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1280 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1380 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 1580 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 1680 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1180 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 1280 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1380 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1480 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 1580 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 1680 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 1180 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1280 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 1380 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4440 1480 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4440 1580 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 1680 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 1180 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 1280 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 1380 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4900 1480 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4900 1580 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 1680 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1100 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1760 0 0 {name=l178 sig_type=std_logic lab=vss}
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
N 3880 260 3880 350 {}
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
N 4340 110 4340 130 {}
N 4340 130 4340 150 {}
N 4340 210 4340 230 {}
N 4340 230 4340 250 {}
N 4340 310 4340 330 {}
N 4340 330 4340 350 {}
N 4340 410 4340 430 {}
N 4340 430 4340 450 {}
N 4340 510 4340 530 {}
N 4340 530 4340 550 {}
N 4340 50 4340 0 {}
N 4340 610 4340 660 {}
N 4300 180 4280 180 {}
N 4300 280 4280 280 {}
N 4300 380 4280 380 {}
N 4300 480 4280 480 {}
N 4800 110 4800 130 {}
N 4800 130 4800 150 {}
N 4800 210 4800 230 {}
N 4800 230 4800 250 {}
N 4800 310 4800 330 {}
N 4800 330 4800 350 {}
N 4800 410 4800 430 {}
N 4800 430 4800 450 {}
N 4800 510 4800 530 {}
N 4800 530 4800 550 {}
N 4800 50 4800 0 {}
N 4800 610 4800 660 {}
N 4760 180 4740 180 {}
N 4760 280 4740 280 {}
N 4760 380 4740 380 {}
N 4760 480 4740 480 {}
N 5260 110 5260 130 {}
N 5260 130 5260 150 {}
N 5260 210 5260 230 {}
N 5260 230 5260 250 {}
N 5260 310 5260 330 {}
N 5260 330 5260 350 {}
N 5260 410 5260 430 {}
N 5260 430 5260 450 {}
N 5260 510 5260 530 {}
N 5260 530 5260 550 {}
N 5260 50 5260 0 {}
N 5260 610 5260 660 {}
N 5220 180 5200 180 {}
N 5220 280 5200 280 {}
N 5220 380 5200 380 {}
N 5220 480 5200 480 {}
N 200 1710 200 1760 {}
N 200 1650 200 1640 {}
N 200 1640 150 1640 {}
N 150 1640 150 1680 {}
N 150 1680 160 1680 {}
N 200 1640 200 1540 {}
N 200 1540 100 1540 {}
N 660 1210 660 1230 {}
N 660 1230 660 1250 {}
N 660 1310 660 1320 {}
N 660 1320 660 1360 {}
N 660 1360 660 1650 {}
N 660 1150 660 1100 {}
N 660 1710 660 1760 {}
N 660 1310 660 1320 {}
N 660 1320 610 1320 {}
N 610 1320 610 1280 {}
N 610 1280 620 1280 {}
N 200 1640 610 1640 {}
N 610 1640 610 1680 {}
N 610 1680 620 1680 {}
N 1120 1210 1120 1230 {}
N 1120 1230 1120 1250 {}
N 1120 1310 1120 1330 {}
N 1120 1330 1120 1350 {}
N 1120 1410 1120 1460 {}
N 1120 1460 1120 1640 {}
N 1120 1640 1120 1650 {}
N 1120 1150 1120 1100 {}
N 1120 1710 1120 1760 {}
N 660 1320 1070 1320 {}
N 1070 1320 1070 1280 {}
N 1070 1280 1080 1280 {}
N 1080 1380 1060 1380 {}
N 1120 1650 1120 1640 {}
N 1120 1640 1070 1640 {}
N 1070 1640 1070 1680 {}
N 1070 1680 1080 1680 {}
N 1540 1580 1520 1580 {}
N 2460 1580 2440 1580 {}
N 1580 1550 1580 1400 {}
N 1580 1400 1580 1330 {}
N 1580 1330 1120 1330 {}
N 2960 1210 2960 1230 {}
N 2960 1230 2960 1250 {}
N 2960 1310 2960 1330 {}
N 2960 1330 2960 1350 {}
N 2960 1410 2960 1430 {}
N 2960 1430 2960 1460 {}
N 2960 1460 2960 1650 {}
N 2960 1150 2960 1100 {}
N 2960 1710 2960 1760 {}
N 2500 1550 2500 1400 {}
N 2500 1400 2500 1330 {}
N 2500 1330 2960 1330 {}
N 1580 1610 1580 1630 {}
N 1580 1630 1580 1650 {}
N 1580 1710 1580 1760 {}
N 2500 1610 2500 1630 {}
N 2500 1630 2500 1650 {}
N 2500 1710 2500 1760 {}
N 1580 1630 2010 1630 {}
N 2070 1630 2500 1630 {}
N 2040 1650 2040 1670 {}
N 1540 1680 1520 1680 {}
N 2460 1680 2440 1680 {}
N 2920 1280 2900 1280 {}
N 2920 1380 2900 1380 {}
N 2920 1680 2900 1680 {}
N 3420 1210 3420 1230 {}
N 3420 1230 3420 1250 {}
N 3420 1310 3420 1330 {}
N 3420 1330 3420 1350 {}
N 3420 1410 3420 1430 {}
N 3420 1430 3420 1460 {}
N 3420 1460 3420 1540 {}
N 3420 1540 3420 1550 {}
N 3420 1610 3420 1630 {}
N 3420 1630 3420 1650 {}
N 3420 1150 3420 1100 {}
N 3420 1710 3420 1760 {}
N 2960 1430 3420 1430 {}
N 3380 1280 3360 1280 {}
N 3380 1380 3360 1380 {}
N 3420 1550 3420 1540 {}
N 3420 1540 3370 1540 {}
N 3370 1540 3370 1580 {}
N 3370 1580 3380 1580 {}
N 3880 1210 3880 1230 {}
N 3880 1230 3880 1250 {}
N 3880 1310 3880 1330 {}
N 3880 1330 3880 1350 {}
N 3880 1410 3880 1430 {}
N 3880 1430 3880 1450 {}
N 3880 1510 3880 1530 {}
N 3880 1530 3880 1550 {}
N 3880 1610 3880 1630 {}
N 3880 1630 3880 1650 {}
N 3880 1150 3880 1100 {}
N 3880 1710 3880 1760 {}
N 3840 1280 3820 1280 {}
N 3840 1380 3820 1380 {}
N 3840 1480 3820 1480 {}
N 4340 1210 4340 1230 {}
N 4340 1230 4340 1250 {}
N 4340 1310 4340 1330 {}
N 4340 1330 4340 1350 {}
N 4340 1410 4340 1430 {}
N 4340 1430 4340 1450 {}
N 4340 1510 4340 1530 {}
N 4340 1530 4340 1550 {}
N 4340 1610 4340 1630 {}
N 4340 1630 4340 1650 {}
N 4340 1150 4340 1100 {}
N 4340 1710 4340 1760 {}
N 4300 1280 4280 1280 {}
N 4300 1380 4280 1380 {}
N 4300 1480 4280 1480 {}
N 4300 1580 4280 1580 {}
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
N 4760 1480 4740 1480 {}
N 4760 1580 4740 1580 {}
N 3420 1540 3830 1540 {}
N 3830 1540 3830 1580 {}
N 3830 1580 3840 1580 {}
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
N 4340 180 4440 180 {}
N 4340 280 4440 280 {}
N 4340 380 4440 380 {}
N 4340 480 4440 480 {}
N 4800 180 4900 180 {}
N 4800 280 4900 280 {}
N 4800 380 4900 380 {}
N 4800 480 4900 480 {}
N 5260 180 5360 180 {}
N 5260 280 5360 280 {}
N 5260 380 5360 380 {}
N 5260 480 5360 480 {}
N 200 1680 300 1680 {}
N 1580 1680 1680 1680 {}
N 2500 1680 2600 1680 {}
N 1580 1580 1680 1580 {}
N 2500 1580 2600 1580 {}
N 660 1680 760 1680 {}
N 660 1280 760 1280 {}
N 1120 1280 1220 1280 {}
N 1120 1380 1220 1380 {}
N 2960 1280 3060 1280 {}
N 2960 1380 3060 1380 {}
N 1120 1680 1220 1680 {}
N 2960 1680 3060 1680 {}
N 3420 1280 3520 1280 {}
N 3420 1380 3520 1380 {}
N 3420 1580 3520 1580 {}
N 3880 1280 3980 1280 {}
N 3880 1380 3980 1380 {}
N 3880 1480 3980 1480 {}
N 3880 1580 3980 1580 {}
N 4340 1280 4440 1280 {}
N 4340 1380 4440 1380 {}
N 4340 1480 4440 1480 {}
N 4340 1580 4440 1580 {}
N 4800 1280 4900 1280 {}
N 4800 1380 4900 1380 {}
N 4800 1480 4900 1480 {}
N 4800 1580 4900 1580 {}
N -100 0 660 0 {}
N 660 0 1120 0 {}
N 1120 0 1580 0 {}
N 1580 0 2040 0 {}
N 2040 0 2960 0 {}
N 2960 0 3880 0 {}
N 3880 0 4340 0 {}
N 4340 0 4800 0 {}
N 4800 0 5260 0 {}
N 5260 0 5720 0 {}
N -100 660 200 660 {}
N 200 660 660 660 {}
N 660 660 1120 660 {}
N 1120 660 1580 660 {}
N 1580 660 2040 660 {}
N 2040 660 2730 660 {}
N 2730 660 3650 660 {}
N 3650 660 4340 660 {}
N 4340 660 4800 660 {}
N 4800 660 5260 660 {}
N 5260 660 5720 660 {}
N -100 1100 660 1100 {}
N 660 1100 1120 1100 {}
N 1120 1100 2960 1100 {}
N 2960 1100 3420 1100 {}
N 3420 1100 3880 1100 {}
N 3880 1100 4340 1100 {}
N 4340 1100 4800 1100 {}
N 4800 1100 5260 1100 {}
N -100 1760 200 1760 {}
N 200 1760 660 1760 {}
N 660 1760 1120 1760 {}
N 1120 1760 1580 1760 {}
N 1580 1760 2500 1760 {}
N 2500 1760 2960 1760 {}
N 2960 1760 3420 1760 {}
N 3420 1760 3880 1760 {}
N 3880 1760 4340 1760 {}
N 4340 1760 4800 1760 {}
N 4800 1760 5260 1760 {}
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
T {sink diode, two 2/2 units
in the sinks' ABCCBA row} 1270 469.6 0 0 0.2 0.2 {}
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
T {tail, two 6/8 units ABBA with MD2,
96 um2 holds Q under mismatch} 2880 564.4 0 0 0.2 0.2 {}
T {tail, two 6/8 units ABBA with MD1} 3800 574.8 0 0 0.2 0.2 {}
T {lvt in weak inversion, two 4/1
units ABBA with MD4} 2650 369.6 0 0 0.2 0.2 {}
T {Y pair, two 4/1 units} 3110 374.8 0 0 0.2 0.2 {}
T {X pair, two 4/1 units ABBA with MD6} 4030 374.8 0 0 0.2 0.2 {}
T {feedback from xs, two 4/1 units} 3570 369.6 0 0 0.2 0.2 {}
T {load degeneration, 0.2 V} 3110 74.8 0 0 0.2 0.2 {}
T {load diode, two 2/1 units ABBA
with MD8, small gate for a fast pole} 3110 164.4 0 0 0.2 0.2 {}
T {load degeneration, 0.2 V} 4030 74.8 0 0 0.2 0.2 {}
T {load, two 2/1 units} 4030 174.8 0 0 0.2 0.2 {}
T {0.1 V drop at tt, short for
headroom at hot_lowv} 4490 69.6 0 0 0.2 0.2 {}
T {x source, two 4/2 units,
ABCCBA with the z and zc sources} 4490 169.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat,
saturated at hot_lowv to code
63} 4490 264.4 0 0 0.2 0.2 {}
T {cascode, short for little load
on x} 4490 369.6 0 0 0.2 0.2 {}
T {x sink, two 2/2 units, ABCCBA
with the z and zc sinks} 4490 474.8 0 0 0.2 0.2 {}
T {0.2 V drop, matched} 4490 574.8 0 0 0.2 0.2 {}
T {0.1 V drop at tt, short for
headroom at hot_lowv} 4950 69.6 0 0 0.2 0.2 {}
T {z source, two 4/2 units} 4950 169.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat,
saturated at hot_lowv to code
63} 4950 264.4 0 0 0.2 0.2 {}
T {cascode, short for little load
on x} 4950 369.6 0 0 0.2 0.2 {}
T {z sink, two 2/2 units} 4950 474.8 0 0 0.2 0.2 {}
T {0.2 V drop, matched} 4950 574.8 0 0 0.2 0.2 {}
T {0.1 V drop at tt, short for
headroom at hot_lowv} 5410 69.6 0 0 0.2 0.2 {}
T {zc source, two 4/2 units} 5410 169.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat,
saturated at hot_lowv to code
63} 5410 264.4 0 0 0.2 0.2 {}
T {cascode, short for little load
on x} 5410 369.6 0 0 0.2 0.2 {}
T {zc sink, two 2/2 units} 5410 474.8 0 0 0.2 0.2 {}
T {0.2 V drop, matched} 5410 574.8 0 0 0.2 0.2 {}
T {ibias diode, four 8/4 units around
the tails, area for the Q match} 350 1669.6 0 0 0.2 0.2 {}
T {half tail, two 8/4 units} 1730 1674.8 0 0 0.2 0.2 {}
T {half tail, two 8/4 units} 2650 1674.8 0 0 0.2 0.2 {}
T {OTA1 pair, two 23.36/0.5 units ABBA,
W/L 92 keeps g1 up at low current} 1730 1564.4 0 0 0.2 0.2 {}
T {pair, two 23.36/0.5 units} 2650 1574.8 0 0 0.2 0.2 {}
T {ibias share, the centre unit of
the tail group} 810 1669.6 0 0 0.2 0.2 {}
T {0.08 V at tt, about twice that
at hot_lowv top code} 810 1169.6 0 0 0.2 0.2 {}
T {PMOS reference, low density
for headroom} 810 1269.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 1270 1174.8 0 0 0.2 0.2 {}
T {fb x tail, two 15.36/2 units ABBA,
drain near vdd - 0.5 V} 1270 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 1270 1369.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 3110 1174.8 0 0 0.2 0.2 {}
T {fb x tail, two 15.36/2 units} 3110 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 3110 1369.6 0 0 0.2 0.2 {}
T {turns the z half around, two
1/2 units ABBA with MO11} 1270 1669.6 0 0 0.2 0.2 {}
T {z half into the fold, two 1/2 units} 3110 1669.6 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 3570 1174.8 0 0 0.2 0.2 {}
T {1.0 ibias standing, two 19.2/2 units
in the common-centroid source row} 3570 1264.4 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 3570 1369.6 0 0 0.2 0.2 {}
T {fold diode, two 2/0.5 units in the
common-centroid copy row, fast pole} 3570 1569.6 0 0 0.2 0.2 {}
T {0.15 V sets the copy match} 3570 1674.8 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 4030 1174.8 0 0 0.2 0.2 {}
T {standing current of o, two units} 4030 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 4030 1369.6 0 0 0.2 0.2 {}
T {cascode, keeps the node loss
low} 4030 1469.6 0 0 0.2 0.2 {}
T {fold copy to o, two units, ratio 1} 4030 1574.8 0 0 0.2 0.2 {}
T {0.15 V, matched to RO13} 4030 1674.8 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 4490 1174.8 0 0 0.2 0.2 {}
T {standing current of oc, two units} 4490 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 4490 1369.6 0 0 0.2 0.2 {}
T {cascode, keeps the node loss
low} 4490 1469.6 0 0 0.2 0.2 {}
T {fold copy to oc, two units, ratio 1} 4490 1574.8 0 0 0.2 0.2 {}
T {0.15 V, matched to RO13} 4490 1674.8 0 0 0.2 0.2 {}
T {degeneration, 0.08 V at tt} 4950 1174.8 0 0 0.2 0.2 {}
T {standing current of ocal, eight
19.2/2 units for 4.0 ibias} 4950 1269.6 0 0 0.2 0.2 {}
T {cascode, wide for low vdsat at
hot_lowv} 4950 1369.6 0 0 0.2 0.2 {}
T {cascode, keeps the node loss
low} 4950 1469.6 0 0 0.2 0.2 {}
T {fold copy to ocal, eight units,
ratio 4} 4950 1574.8 0 0 0.2 0.2 {}
T {0.15 V, matched to RO13} 4950 1674.8 0 0 0.2 0.2 {}
T {g1 Rs near 1, so Q follows the
RC product} 2100 1650 0 0 0.2 0.2 {}
T {Bias generator} 100 -90 0 0 0.4 0.4 {}
T {DVCC input stage} 2400 -90 0 0 0.4 0.4 {}
T {X, Z and ZC outputs} 4240 -90 0 0 0.4 0.4 {}
T {OTA} 100 1010 0 0 0.4 0.4 {}
T {o, oc and ocal copies} 3780 1010 0 0 0.4 0.4 {}
