v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
biquad_latch.sch  Detector load, coupling and StrongARM latch
============================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 400 0 1 {name=p3 lab=vag}
C {ipin.sym} 1800 650 0 0 {name=p8 lab=ib_lat}
C {iopin.sym} 0 560 0 1 {name=p4 lab=ical}
C {ipin.sym} 1150 1650 0 0 {name=p5 lab=clk_ref}
C {ipin.sym} 150 1650 0 0 {name=p6 lab=cal}
C {opin.sym} 6100 550 0 0 {name=p7 lab=cmp}
C {capa.sym} 200 620 0 0 {name=cw_ical m=1 value=20f}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 480 2 1 {name=R1 L=49.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 560 3 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 480 2 1 {name=R3 L=1004 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 320 0 0 {name=R2 L=49.28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 240 3 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 320 0 0 {name=R4 L=1004 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 400 3 0 {name=R5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 430 0 0 {name=C3 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1850 120 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2890 120 0 1 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2170 120 0 1 {name=M20 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2170 300 0 1 {name=M18 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2130 480 0 0 {name=M16 L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2570 120 0 0 {name=M21 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2570 300 0 0 {name=M19 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2570 480 0 0 {name=M17 L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 650 0 0 {name=M15 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 800 0 0 {name=M15S L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 800 0 0 {name=M15D L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4200 300 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4240 440 0 1 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 800 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4480 800 0 1 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4940 300 0 1 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4900 440 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 800 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5180 800 0 1 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5600 300 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 800 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 5900 620 0 0 {name=cw_cmp m=1 value=20f}
C {sky130_fd_pr/pfet_01v8.sym} 300 1420 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 1420 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1420 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1900 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1420 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1900 0 1 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1420 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1900 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1420 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1900 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 480 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 480 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 360 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 240 0 1 {name=l4 sig_type=std_logic lab=ref}
C {lab_pin.sym} 540 320 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 320 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 450 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l8 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 1450 490 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 240 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1400 560 0 1 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1800 120 0 0 {name=l12 sig_type=std_logic lab=clke}
C {lab_pin.sym} 1940 120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 120 0 1 {name=l14 sig_type=std_logic lab=clke}
C {lab_pin.sym} 2800 120 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 120 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 360 0 1 {name=l18 sig_type=std_logic lab=p}
C {lab_pin.sym} 2220 480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2590 360 0 1 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 2660 480 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 240 0 0 {name=l24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2260 560 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2450 650 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 720 0 1 {name=l27 sig_type=std_logic lab=tail_switch}
C {lab_pin.sym} 2300 800 0 0 {name=l28 sig_type=std_logic lab=calon}
C {lab_pin.sym} 2450 800 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2050 800 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 800 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2950 230 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3420 700 0 1 {name=l34 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3700 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 800 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 400 0 1 {name=l37 sig_type=std_logic lab=set}
C {lab_pin.sym} 4300 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4150 440 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 800 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4390 800 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 370 0 1 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 4840 300 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4990 440 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5000 800 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5090 800 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4920 370 0 1 {name=l47 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4740 700 0 1 {name=l48 sig_type=std_logic lab=state}
C {lab_pin.sym} 4600 600 0 1 {name=l49 sig_type=std_logic lab=stateb}
C {lab_pin.sym} 5700 300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5700 800 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1420 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1900 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 1650 0 1 {name=l56 sig_type=std_logic lab=calb}
C {lab_pin.sym} 900 1650 0 1 {name=l57 sig_type=std_logic lab=calon}
C {lab_pin.sym} 1400 1420 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1490 0 1 {name=l60 sig_type=std_logic lab=nor}
C {lab_pin.sym} 1750 1420 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1560 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 1900 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1990 1900 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1700 0 1 {name=l65 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2600 1420 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 1900 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1800 0 1 {name=l68 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 3100 1420 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1900 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2750 1650 0 1 {name=l71 sig_type=std_logic lab=clkgb}
C {lab_pin.sym} 3100 1650 0 1 {name=l72 sig_type=std_logic lab=clke}
C {lab_pin.sym} 0 1300 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2020 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Detector load, replica and AC coupling} 0 -90 0 0 0.4 0.4 {}
T {ical wiring from DVCCTA1} 260 614.8 0 0 0.2 0.2 {}
T {50 kOhm detector load} 675 474.8 0 0 0.2 0.2 {}
T {2 pF passes 0.91 of the signal
past the pair's gate, bottom
plate on the latch side} 895 594.4 0 0 0.2 0.2 {}
T {1 MOhm, 2.1 deg lead
at 2 MHz with C1} 1265 469.6 0 0 0.2 0.2 {}
T {55 fF, stands in for cw_ical
and the DVCCTA1 ocal drain} 312 289.6 0 0 0.2 0.2 {}
T {replica of R1, so both
inputs see one impedance} 675 309.6 0 0 0.2 0.2 {}
T {matches C1} 900 204.8 0 0 0.2 0.2 {}
T {matches R3} 1265 314.8 0 0 0.2 0.2 {}
T {100 kOhm vag
tap filter} 1030 439.6 0 0 0.2 0.2 {}
T {1 pF, 1.6 MHz
tap corner} 1562 419.6 0 0 0.2 0.2 {}
T {StrongARM latch with a tail held on through cal} 1850 -90 0 0 0.4 0.4 {}
T {precharge, carries half the tail
current while the clock is low} 1730 214.6 0 0 0.2 0.2 {}
T {precharge, as M22} 3005 114.8 0 0 0.2 0.2 {}
T {cross-coupled PMOS} 2260 94.8 0 0 0.2 0.2 {}
T {cross-coupled NMOS, on while precharged,
so p and q need no precharge of their own} 2710 289.6 0 0 0.2 0.2 {}
T {input pair, 48 um2 for 1.0 mV sigma
offset, narrow and long for a small
drain overlap, which carries the
kickback, lvt for 0.81 V common mode} 2710 459.2 0 0 0.2 0.2 {}
T {tail mirror, 2 uA from ib_lat, the pair
already conducts at the edge, so its
channel charge does not kick the
inputs ahead of the decision} 2500 629.2 0 0 0.2 0.2 {}
T {tail on for the whole calibration} 2500 794.8 0 0 0.2 0.2 {}
T {ib_lat diode, same
device as the tail} 2095 789.6 0 0 0.2 0.2 {}
T {Output inverters, set-reset latch and output} 3050 -90 0 0 0.4 0.4 {}
T {equal loads on outn and outp
whatever the stored state, so
the latch holds no memory} 3250 284.4 0 0 0.2 0.2 {}
T {reset when outp falls} 3250 794.8 0 0 0.2 0.2 {}
T {matches M26} 3750 294.8 0 0 0.2 0.2 {}
T {set when outn falls} 3750 794.8 0 0 0.2 0.2 {}
T {state NOR, series PMOS at
four times the NMOS width} 4350 289.6 0 0 0.2 0.2 {}
T {pull-downs, rst
and stateb} 4260 889.6 0 0 0.2 0.2 {}
T {stateb NOR, sizes
as the state NOR} 5050 429.6 0 0 0.2 0.2 {}
T {pull-downs, set
and state} 4960 889.6 0 0 0.2 0.2 {}
T {output to the kit buffer,
cmp = state} 5750 289.6 0 0 0.2 0.2 {}
T {output, half the
PMOS width} 5750 789.6 0 0 0.2 0.2 {}
T {cmp wiring to the
controller's buffer} 5960 609.6 0 0 0.2 0.2 {}
T {Gated clock} 0 1150 0 0 0.4 0.4 {}
T {cal complement} 450 1414.8 0 0 0.2 0.2 {}
T {cal complement} 450 1894.8 0 0 0.2 0.2 {}
T {cal again, drives the tail gate} 950 1414.8 0 0 0.2 0.2 {}
T {cal again} 950 1894.8 0 0 0.2 0.2 {}
T {pad clock input} 1450 1414.8 0 0 0.2 0.2 {}
T {pad clock input} 1450 1894.8 0 0 0.2 0.2 {}
T {NOR of clkb and calb,
clock gated by cal} 2170 1409.6 0 0 0.2 0.2 {}
T {series PMOS at twice the width} 2170 1554.8 0 0 0.2 0.2 {}
T {NOR pull-downs} 2170 1894.8 0 0 0.2 0.2 {}
T {buffer} 2650 1414.8 0 0 0.2 0.2 {}
T {buffer} 2650 1894.8 0 0 0.2 0.2 {}
T {drives the two
precharge gates} 3150 1409.6 0 0 0.2 0.2 {}
T {clock driver} 3150 1894.8 0 0 0.2 0.2 {}
N 0 560 200 560 {}
N 200 560 560 560 {}
N 560 560 820 560 {}
N 200 560 200 590 {}
N 200 650 200 1000 {}
N 560 510 560 560 {}
N 560 450 560 400 {}
N 1150 560 880 560 {}
N 1150 510 1150 560 {}
N 1150 450 1150 400 {}
N 200 240 380 240 {}
N 380 240 560 240 {}
N 560 240 820 240 {}
N 200 240 200 270 {}
N 200 330 200 360 {}
N 560 240 560 290 {}
N 560 350 560 400 {}
N 880 240 1150 240 {}
N 1150 240 1150 290 {}
N 1150 350 1150 400 {}
N 0 400 560 400 {}
N 560 400 970 400 {}
N 1030 400 1150 400 {}
N 1150 400 1300 400 {}
N 1300 400 1450 400 {}
N 1000 420 1000 450 {}
N 1450 460 1450 490 {}
N 1150 240 1400 240 {}
N 1400 240 1700 240 {}
N 1700 240 1700 390 {}
N 1700 390 2490 390 {}
N 2490 390 2490 480 {}
N 2490 480 2550 480 {}
N 1150 560 1400 560 {}
N 1400 560 1750 560 {}
N 1750 560 1750 480 {}
N 1750 480 2110 480 {}
N 1870 90 1870 0 {}
N 1800 120 1830 120 {}
N 1870 150 1870 190 {}
N 1870 190 2150 190 {}
N 1870 120 1940 120 {}
N 2870 90 2870 0 {}
N 2910 120 2940 120 {}
N 2870 150 2590 150 {}
N 2870 120 2800 120 {}
N 2150 90 2150 0 {}
N 2190 120 2210 120 {}
N 2210 120 2210 230 {}
N 2210 230 2210 300 {}
N 2150 120 2080 120 {}
N 2190 300 2210 300 {}
N 2150 300 2080 300 {}
N 2150 150 2150 190 {}
N 2150 190 2150 240 {}
N 2150 240 2150 270 {}
N 2150 330 2150 360 {}
N 2150 360 2150 450 {}
N 2150 510 2150 560 {}
N 2150 480 2220 480 {}
N 2590 90 2590 0 {}
N 2550 120 2530 120 {}
N 2530 120 2530 190 {}
N 2530 190 2530 300 {}
N 2590 120 2660 120 {}
N 2550 300 2530 300 {}
N 2590 300 2660 300 {}
N 2590 150 2590 230 {}
N 2590 230 2590 270 {}
N 2590 330 2590 360 {}
N 2590 360 2590 450 {}
N 2590 510 2590 560 {}
N 2590 480 2660 480 {}
N 2150 190 2530 190 {}
N 2590 230 2210 230 {}
N 2150 560 2260 560 {}
N 2260 560 2370 560 {}
N 2370 560 2590 560 {}
N 2370 620 2370 560 {}
N 2370 650 2450 650 {}
N 2370 680 2370 720 {}
N 2370 720 2370 770 {}
N 2370 830 2370 1000 {}
N 2300 800 2330 800 {}
N 2370 800 2450 800 {}
N 1800 650 1890 650 {}
N 1890 650 1970 650 {}
N 1970 650 2330 650 {}
N 1890 650 1890 800 {}
N 1890 800 1930 800 {}
N 1970 650 1970 770 {}
N 1970 830 1970 1000 {}
N 1970 800 2050 800 {}
N 3120 270 3120 0 {}
N 3120 830 3120 1000 {}
N 3080 300 3060 300 {}
N 3080 800 3060 800 {}
N 3120 330 3120 550 {}
N 3120 550 3120 770 {}
N 3120 300 3200 300 {}
N 3120 800 3200 800 {}
N 2590 230 2950 230 {}
N 2950 230 3060 230 {}
N 3060 230 3060 300 {}
N 3060 300 3060 800 {}
N 3120 550 3420 550 {}
N 3420 550 3420 700 {}
N 3420 700 3420 900 {}
N 3620 270 3620 0 {}
N 3620 830 3620 1000 {}
N 3580 300 3560 300 {}
N 3580 800 3560 800 {}
N 3620 330 3620 550 {}
N 3620 550 3620 770 {}
N 3620 300 3700 300 {}
N 3620 800 3700 800 {}
N 2530 190 3560 190 {}
N 3560 190 3560 300 {}
N 3560 300 3560 800 {}
N 3620 550 3900 550 {}
N 3900 550 3900 400 {}
N 3900 400 3900 220 {}
N 4220 270 4220 0 {}
N 4220 330 4220 370 {}
N 4220 370 4220 410 {}
N 4220 470 4220 600 {}
N 4220 600 4220 700 {}
N 4220 700 4220 770 {}
N 4220 700 4460 700 {}
N 4460 700 4460 770 {}
N 4220 830 4220 1000 {}
N 4460 830 4460 1000 {}
N 4180 300 4100 300 {}
N 4100 300 4100 800 {}
N 4100 800 4180 800 {}
N 4260 440 4540 440 {}
N 4540 440 4540 600 {}
N 4540 600 4540 800 {}
N 4540 800 4500 800 {}
N 4220 300 4300 300 {}
N 4220 440 4150 440 {}
N 4220 800 4300 800 {}
N 4460 800 4390 800 {}
N 3420 900 4100 900 {}
N 4100 900 4100 800 {}
N 4920 270 4920 0 {}
N 4920 330 4920 370 {}
N 4920 370 4920 410 {}
N 4920 470 4920 600 {}
N 4920 600 4920 700 {}
N 4920 700 4920 770 {}
N 4920 700 5160 700 {}
N 5160 700 5160 770 {}
N 4920 830 4920 1000 {}
N 5160 830 5160 1000 {}
N 4880 440 4800 440 {}
N 4800 440 4800 700 {}
N 4800 700 4800 800 {}
N 4800 800 4880 800 {}
N 4960 300 5240 300 {}
N 5240 300 5240 800 {}
N 5240 800 5200 800 {}
N 4920 300 4840 300 {}
N 4920 440 4990 440 {}
N 4920 800 5000 800 {}
N 5160 800 5090 800 {}
N 3900 220 5240 220 {}
N 5240 220 5240 300 {}
N 4460 700 4740 700 {}
N 4740 700 4800 700 {}
N 4920 600 4600 600 {}
N 4600 600 4540 600 {}
N 5620 270 5620 0 {}
N 5620 830 5620 1000 {}
N 5580 300 5560 300 {}
N 5580 800 5560 800 {}
N 5620 330 5620 550 {}
N 5620 550 5620 770 {}
N 5620 300 5700 300 {}
N 5620 800 5700 800 {}
N 5160 700 5560 700 {}
N 5560 700 5560 800 {}
N 5560 300 5560 700 {}
N 5620 550 5900 550 {}
N 5900 550 6100 550 {}
N 5900 550 5900 590 {}
N 5900 650 5900 1000 {}
N -100 0 1870 0 {}
N 1870 0 2150 0 {}
N 2150 0 2590 0 {}
N 2590 0 2870 0 {}
N 2870 0 3120 0 {}
N 3120 0 3620 0 {}
N 3620 0 4220 0 {}
N 4220 0 4920 0 {}
N 4920 0 5620 0 {}
N -100 1000 200 1000 {}
N 200 1000 1970 1000 {}
N 1970 1000 2370 1000 {}
N 2370 1000 3120 1000 {}
N 3120 1000 3620 1000 {}
N 3620 1000 4220 1000 {}
N 4220 1000 4460 1000 {}
N 4460 1000 4920 1000 {}
N 4920 1000 5160 1000 {}
N 5160 1000 5620 1000 {}
N 5620 1000 5900 1000 {}
N 320 1390 320 1300 {}
N 320 1930 320 2020 {}
N 280 1420 260 1420 {}
N 260 1420 260 1650 {}
N 260 1650 260 1900 {}
N 260 1900 280 1900 {}
N 320 1450 320 1650 {}
N 320 1650 320 1870 {}
N 320 1420 400 1420 {}
N 320 1900 400 1900 {}
N 150 1650 260 1650 {}
N 820 1390 820 1300 {}
N 820 1930 820 2020 {}
N 780 1420 760 1420 {}
N 760 1420 760 1650 {}
N 760 1650 760 1900 {}
N 760 1900 780 1900 {}
N 820 1450 820 1650 {}
N 820 1650 820 1870 {}
N 820 1420 900 1420 {}
N 820 1900 900 1900 {}
N 320 1650 450 1650 {}
N 450 1650 600 1650 {}
N 600 1650 760 1650 {}
N 820 1650 900 1650 {}
N 1320 1390 1320 1300 {}
N 1320 1930 1320 2020 {}
N 1280 1420 1260 1420 {}
N 1260 1420 1260 1650 {}
N 1260 1650 1260 1900 {}
N 1260 1900 1280 1900 {}
N 1320 1450 1320 1650 {}
N 1320 1650 1320 1700 {}
N 1320 1700 1320 1870 {}
N 1320 1420 1400 1420 {}
N 1320 1900 1400 1900 {}
N 1150 1650 1260 1650 {}
N 1820 1390 1820 1300 {}
N 1820 1450 1820 1490 {}
N 1820 1490 1820 1530 {}
N 1820 1590 1820 1800 {}
N 1820 1800 1820 1870 {}
N 1820 1800 2060 1800 {}
N 2060 1800 2060 1870 {}
N 1820 1930 1820 2020 {}
N 2060 1930 2060 2020 {}
N 1780 1560 1700 1560 {}
N 1700 1560 1700 1700 {}
N 1700 1700 1700 1900 {}
N 1700 1900 1780 1900 {}
N 1860 1420 2140 1420 {}
N 2140 1420 2140 1900 {}
N 2140 1900 2100 1900 {}
N 1820 1420 1750 1420 {}
N 1820 1560 1900 1560 {}
N 1820 1900 1900 1900 {}
N 2060 1900 1990 1900 {}
N 1320 1700 1500 1700 {}
N 1500 1700 1700 1700 {}
N 600 1650 600 1340 {}
N 600 1340 2140 1340 {}
N 2140 1340 2140 1420 {}
N 2520 1390 2520 1300 {}
N 2520 1930 2520 2020 {}
N 2480 1420 2460 1420 {}
N 2460 1420 2460 1650 {}
N 2460 1650 2460 1800 {}
N 2460 1800 2460 1900 {}
N 2460 1900 2480 1900 {}
N 2520 1450 2520 1650 {}
N 2520 1650 2520 1870 {}
N 2520 1420 2600 1420 {}
N 2520 1900 2600 1900 {}
N 2060 1800 2100 1800 {}
N 2100 1800 2460 1800 {}
N 3020 1390 3020 1300 {}
N 3020 1930 3020 2020 {}
N 2980 1420 2960 1420 {}
N 2960 1420 2960 1650 {}
N 2960 1650 2960 1900 {}
N 2960 1900 2980 1900 {}
N 3020 1450 3020 1650 {}
N 3020 1650 3020 1870 {}
N 3020 1420 3100 1420 {}
N 3020 1900 3100 1900 {}
N 2520 1650 2750 1650 {}
N 2750 1650 2960 1650 {}
N 3020 1650 3100 1650 {}
N 0 1300 320 1300 {}
N 320 1300 820 1300 {}
N 820 1300 1320 1300 {}
N 1320 1300 1820 1300 {}
N 1820 1300 2520 1300 {}
N 2520 1300 3020 1300 {}
N 0 2020 320 2020 {}
N 320 2020 820 2020 {}
N 820 2020 1320 2020 {}
N 1320 2020 1820 2020 {}
N 1820 2020 2060 2020 {}
N 2060 2020 2520 2020 {}
N 2520 2020 3020 2020 {}
