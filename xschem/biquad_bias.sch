v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
biquad_bias.sch  Enable-gated PTAT bias current outputs
====================================================} -100 -260 0 0 0.4 0.4 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 1100 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 680 0 0 {name=p3 lab=iref}
C {ipin.sym} 50 1500 0 0 {name=p4 lab=en}
C {opin.sym} 4150 440 0 0 {name=p5 lab=ib_dac}
C {opin.sym} 4750 440 0 0 {name=p6 lab=ib_dva1}
C {opin.sym} 5950 440 0 0 {name=p7 lab=ib_dva2}
C {opin.sym} 7150 440 0 0 {name=p8 lab=ib_vag}
C {opin.sym} 8350 440 0 0 {name=p9 lab=ib_lat}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 760 0 0 {name=MNC1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 980 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 980 0 0 {name=MN2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 760 0 0 {name=MNC2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 980 0 0 {name=MN3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 980 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 980 0 0 {name=MN5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 980 0 0 {name=MN6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 340 0 0 {name=MPC_ref L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 120 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 120 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 0 {name=MP3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=MP4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 120 0 0 {name=MP5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 120 0 0 {name=MP6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 120 0 0 {name=MP7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 340 0 0 {name=MPC_dac L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 120 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 120 0 0 {name=MRP[2:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 340 0 0 {name=MRPC L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 120 0 0 {name=MRQ[2:0] L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 340 0 0 {name=MRQC L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MRA L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_nd.sym} 2120 820 2 1 {name=RRA W=1 L=870 model=res_generic_nd spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3600 640 0 0 {name=MRB L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 3620 820 2 1 {name=RRB L=260 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 120 0 0 {name=MP8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 120 0 0 {name=MP9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 120 0 0 {name=MP10 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5300 120 0 0 {name=MP11 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 120 0 0 {name=MP12 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 340 0 0 {name=MPC_dva1 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 120 0 0 {name=MP13 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6100 120 0 0 {name=MP14 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 120 0 0 {name=MP15 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 120 0 0 {name=MP16 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6700 120 0 0 {name=MP17 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 340 0 0 {name=MPC_dva2 L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7100 120 0 0 {name=MP18 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7300 120 0 0 {name=MP19 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7500 120 0 0 {name=MP20 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7700 120 0 0 {name=MP21 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7900 120 0 0 {name=MP22 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7100 340 0 0 {name=MPC_vag L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8300 120 0 0 {name=MP23 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 120 0 0 {name=MP24 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8300 340 0 0 {name=MPC_lat L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1580 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 50 980 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 200 980 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 760 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 980 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 980 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 860 0 1 {name=l6 sig_type=std_logic lab=nin}
C {lab_pin.sym} 1200 760 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 980 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 980 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 980 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 980 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 860 0 1 {name=l12 sig_type=std_logic lab=ncp}
C {lab_pin.sym} 570 120 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 120 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 560 0 1 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1200 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 120 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 120 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 250 0 1 {name=l21 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2200 120 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 120 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 340 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 250 0 1 {name=l26 sig_type=std_logic lab=pdac}
C {lab_pin.sym} 4800 120 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5000 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5200 120 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5400 120 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5600 120 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4800 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5520 250 0 1 {name=l33 sig_type=std_logic lab=pdva1}
C {lab_pin.sym} 6000 120 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6200 120 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6400 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6600 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6800 120 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6000 340 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6720 250 0 1 {name=l40 sig_type=std_logic lab=pdva2}
C {lab_pin.sym} 7200 120 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7400 120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7600 120 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7800 120 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8000 120 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7200 340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7920 250 0 1 {name=l47 sig_type=std_logic lab=pvag}
C {lab_pin.sym} 8400 120 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8600 120 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8400 340 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8520 250 0 1 {name=l51 sig_type=std_logic lab=plat}
C {lab_pin.sym} -100 1300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1700 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l54 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 300 1420 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1580 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3070 120 0 0 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 3200 120 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 120 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 250 0 1 {name=l61 sig_type=std_logic lab=rl_p}
C {lab_pin.sym} 3620 480 0 0 {name=l62 sig_type=std_logic lab=pr}
C {lab_pin.sym} 4200 120 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4200 340 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 250 0 1 {name=l65 sig_type=std_logic lab=rl_q}
C {lab_pin.sym} 2120 540 0 0 {name=l66 sig_type=std_logic lab=rl_in}
C {lab_pin.sym} 2200 640 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 730 0 1 {name=l68 sig_type=std_logic lab=rl_sa}
C {lab_pin.sym} 2100 820 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3700 640 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 730 0 1 {name=l71 sig_type=std_logic lab=rl_sb}
C {lab_pin.sym} 3600 820 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 200 0 0 {name=l73 sig_type=std_logic lab=pg}
T {Input diode and NMOS copy} 0 600 0 0 0.4 0.4 {}
T {pulls iref low,
10 mV at 2.5 uA} 280 969.6 0 0 0.2 0.2 {}
T {self-cascode top, low VT and 4 x W
keep the units 0.2 V into saturation} 675 749.6 0 0 0.2 0.2 {}
T {input units, 1 uA each,
L = 4 for matching} 875 969.6 0 0 0.2 0.2 {}
T {copy top, same density as MNC1} 1275 754.8 0 0 0.2 0.2 {}
T {copy units, same as
the input units} 1875 969.6 0 0 0.2 0.2 {}
T {PMOS diode} 600 -90 0 0 0.4 0.4 {}
T {pulls pg to vdd,
minimum length} 775 109.6 0 0 0.2 0.2 {}
T {self-cascode top, L = 2 holds
2 % up to vdd - 0.45 V} 1275 329.6 0 0 0.2 0.2 {}
T {diode units, 1 uA each, four
slew pg in 0.3 us at enable} 1875 109.6 0 0 0.2 0.2 {}
T {Outputs} 2100 -90 0 0 0.4 0.4 {}
T {self-cascode top, L = 2 holds
2 % up to vdd - 0.45 V} 2275 329.6 0 0 0.2 0.2 {}
T {rl_in units, 1 uA each,
L = 4 for matching} 2675 109.6 0 0 0.2 0.2 {}
T {ib_dac resistor ratio} 3100 -90 0 0 0.4 0.4 {}
T {pulls pr to vdd,
minimum length} 3275 109.6 0 0 0.2 0.2 {}
T {pr diode units, L = 4
to match MRQ} 3775 109.6 0 0 0.2 0.2 {}
T {self-cascode top, as on
the outputs} 3775 329.6 0 0 0.2 0.2 {}
T {PMOS mirror to ib_dac,
1:1 with the pr diode} 4275 109.6 0 0 0.2 0.2 {}
T {self-cascode top, as MRPC} 4275 334.8 0 0 0.2 0.2 {}
T {diode, VGS cancels
against MRB} 2275 629.6 0 0 0.2 0.2 {}
T {n-diffusion, TC above
the poly's} 2270 809.6 0 0 0.2 0.2 {}
T {follower, sets the RRA
drop across RRB} 3775 629.6 0 0 0.2 0.2 {}
T {poly, same type as the
filter resistors} 3770 809.6 0 0 0.2 0.2 {}
T {ib_dva1 units, 1 uA each} 5675 114.8 0 0 0.2 0.2 {}
T {self-cascode top, L = 2 holds
2 % up to vdd - 0.45 V} 4875 329.6 0 0 0.2 0.2 {}
T {ib_dva2 units, 1 uA each} 6875 114.8 0 0 0.2 0.2 {}
T {self-cascode top, L = 2 holds
2 % up to vdd - 0.45 V} 6075 329.6 0 0 0.2 0.2 {}
T {ib_vag units, 1 uA each} 8075 114.8 0 0 0.2 0.2 {}
T {self-cascode top, L = 2 holds
2 % up to vdd - 0.45 V} 7275 329.6 0 0 0.2 0.2 {}
T {ib_lat units, 1 uA each} 8675 114.8 0 0 0.2 0.2 {}
T {self-cascode top, 8 um a
unit as on every output} 8475 329.6 0 0 0.2 0.2 {}
T {Enable} 0 1210 0 0 0.4 0.4 {}
T {en inverter, minimum size} 375 1414.8 0 0 0.2 0.2 {}
T {en inverter, minimum size} 375 1574.8 0 0 0.2 0.2 {}
N 120 1010 120 1100 {}
N 120 950 120 680 {}
N 50 980 80 980 {}
N 120 980 200 980 {}
N -100 680 120 680 {}
N 120 680 460 680 {}
N 460 680 520 680 {}
N 520 730 520 680 {}
N 460 680 460 760 {}
N 460 760 460 910 {}
N 480 760 460 760 {}
N 520 790 520 860 {}
N 520 760 600 760 {}
N 520 1010 520 1100 {}
N 520 950 520 860 {}
N 480 980 460 980 {}
N 460 980 460 910 {}
N 520 980 600 980 {}
N 720 1010 720 1100 {}
N 720 950 720 860 {}
N 680 980 660 980 {}
N 660 980 660 910 {}
N 720 980 800 980 {}
N 520 860 620 860 {}
N 620 860 720 860 {}
N 1080 760 1060 760 {}
N 1060 760 1060 910 {}
N 1120 790 1120 860 {}
N 1120 760 1200 760 {}
N 1120 1010 1120 1100 {}
N 1120 950 1120 860 {}
N 1080 980 1060 980 {}
N 1060 980 1060 910 {}
N 1120 980 1200 980 {}
N 1320 1010 1320 1100 {}
N 1320 950 1320 860 {}
N 1280 980 1260 980 {}
N 1260 980 1260 910 {}
N 1320 980 1400 980 {}
N 1520 1010 1520 1100 {}
N 1520 950 1520 860 {}
N 1480 980 1460 980 {}
N 1460 980 1460 910 {}
N 1520 980 1600 980 {}
N 1720 1010 1720 1100 {}
N 1720 950 1720 860 {}
N 1680 980 1660 980 {}
N 1660 980 1660 910 {}
N 1720 980 1800 980 {}
N 1120 860 1320 860 {}
N 1320 860 1520 860 {}
N 1520 860 1720 860 {}
N 460 910 660 910 {}
N 660 910 1060 910 {}
N 1060 910 1260 910 {}
N 1260 910 1460 910 {}
N 1460 910 1660 910 {}
N 1120 1100 1320 1100 {}
N 1320 1100 1520 1100 {}
N 1520 1100 1720 1100 {}
N 620 90 620 0 {}
N 620 150 620 200 {}
N 570 120 580 120 {}
N 620 120 700 120 {}
N 1120 310 1120 250 {}
N 1060 120 1060 200 {}
N 1060 200 1060 340 {}
N 1060 340 1060 420 {}
N 1080 340 1060 340 {}
N 1120 370 1120 420 {}
N 1120 420 1120 560 {}
N 1120 560 1120 730 {}
N 1060 420 1120 420 {}
N 1120 340 1200 340 {}
N 1120 90 1120 0 {}
N 1120 150 1120 250 {}
N 1120 120 1200 120 {}
N 1320 90 1320 0 {}
N 1320 150 1320 250 {}
N 1280 120 1260 120 {}
N 1260 120 1260 200 {}
N 1320 120 1400 120 {}
N 1520 90 1520 0 {}
N 1520 150 1520 250 {}
N 1480 120 1460 120 {}
N 1460 120 1460 200 {}
N 1520 120 1600 120 {}
N 1720 90 1720 0 {}
N 1720 150 1720 250 {}
N 1680 120 1660 120 {}
N 1660 120 1660 200 {}
N 1720 120 1800 120 {}
N 1080 120 1060 120 {}
N 1120 250 1320 250 {}
N 1320 250 1520 250 {}
N 1520 250 1720 250 {}
N 2120 90 2120 0 {}
N 2120 150 2120 250 {}
N 2120 120 2200 120 {}
N 2320 90 2320 0 {}
N 2320 150 2320 250 {}
N 2280 120 2260 120 {}
N 2260 120 2260 200 {}
N 2320 120 2400 120 {}
N 2520 90 2520 0 {}
N 2520 150 2520 250 {}
N 2480 120 2460 120 {}
N 2460 120 2460 200 {}
N 2520 120 2600 120 {}
N 2120 310 2120 250 {}
N 2080 120 2060 120 {}
N 2060 120 2060 200 {}
N 2060 200 2060 340 {}
N 2060 340 2080 340 {}
N 2120 340 2200 340 {}
N 2120 250 2320 250 {}
N 2320 250 2520 250 {}
N 2120 370 2120 540 {}
N 2120 540 2120 580 {}
N 2120 580 2120 610 {}
N 2120 580 2060 580 {}
N 2060 580 2060 640 {}
N 2060 640 2080 640 {}
N 2120 640 2200 640 {}
N 2120 540 3540 540 {}
N 3540 540 3540 640 {}
N 3540 640 3580 640 {}
N 2120 670 2120 730 {}
N 2120 730 2120 790 {}
N 2120 850 2120 1100 {}
N 3620 640 3700 640 {}
N 3620 670 3620 730 {}
N 3620 730 3620 790 {}
N 3620 850 3620 1100 {}
N 1720 1100 2120 1100 {}
N 2120 1100 3620 1100 {}
N 3620 90 3620 0 {}
N 3620 150 3620 250 {}
N 3620 250 3620 310 {}
N 3620 120 3700 120 {}
N 3620 340 3700 340 {}
N 3620 370 3620 420 {}
N 3620 420 3620 480 {}
N 3620 480 3620 610 {}
N 3580 120 3560 120 {}
N 3560 120 3560 200 {}
N 3560 200 3560 340 {}
N 3560 340 3580 340 {}
N 3560 340 3560 420 {}
N 3560 420 3620 420 {}
N 3120 90 3120 0 {}
N 3120 150 3120 200 {}
N 3120 200 3560 200 {}
N 3070 120 3080 120 {}
N 3120 120 3200 120 {}
N 4120 90 4120 0 {}
N 4120 150 4120 250 {}
N 4120 250 4120 310 {}
N 4120 120 4200 120 {}
N 4120 340 4200 340 {}
N 4120 370 4120 440 {}
N 4120 440 4150 440 {}
N 3620 480 4060 480 {}
N 4060 480 4060 340 {}
N 4060 340 4060 120 {}
N 4060 120 4080 120 {}
N 4060 340 4080 340 {}
N 2520 0 3120 0 {}
N 3120 0 3620 0 {}
N 3620 0 4120 0 {}
N 4120 0 4720 0 {}
N 4720 90 4720 0 {}
N 4720 150 4720 250 {}
N 4720 120 4800 120 {}
N 4920 90 4920 0 {}
N 4920 150 4920 250 {}
N 4880 120 4860 120 {}
N 4860 120 4860 200 {}
N 4920 120 5000 120 {}
N 5120 90 5120 0 {}
N 5120 150 5120 250 {}
N 5080 120 5060 120 {}
N 5060 120 5060 200 {}
N 5120 120 5200 120 {}
N 5320 90 5320 0 {}
N 5320 150 5320 250 {}
N 5280 120 5260 120 {}
N 5260 120 5260 200 {}
N 5320 120 5400 120 {}
N 5520 90 5520 0 {}
N 5520 150 5520 250 {}
N 5480 120 5460 120 {}
N 5460 120 5460 200 {}
N 5520 120 5600 120 {}
N 4720 310 4720 250 {}
N 4680 120 4660 120 {}
N 4660 120 4660 200 {}
N 4660 200 4660 340 {}
N 4660 340 4680 340 {}
N 4720 370 4720 440 {}
N 4720 440 4750 440 {}
N 4720 340 4800 340 {}
N 4720 250 4920 250 {}
N 4920 250 5120 250 {}
N 5120 250 5320 250 {}
N 5320 250 5520 250 {}
N 5920 90 5920 0 {}
N 5920 150 5920 250 {}
N 5920 120 6000 120 {}
N 6120 90 6120 0 {}
N 6120 150 6120 250 {}
N 6080 120 6060 120 {}
N 6060 120 6060 200 {}
N 6120 120 6200 120 {}
N 6320 90 6320 0 {}
N 6320 150 6320 250 {}
N 6280 120 6260 120 {}
N 6260 120 6260 200 {}
N 6320 120 6400 120 {}
N 6520 90 6520 0 {}
N 6520 150 6520 250 {}
N 6480 120 6460 120 {}
N 6460 120 6460 200 {}
N 6520 120 6600 120 {}
N 6720 90 6720 0 {}
N 6720 150 6720 250 {}
N 6680 120 6660 120 {}
N 6660 120 6660 200 {}
N 6720 120 6800 120 {}
N 5920 310 5920 250 {}
N 5880 120 5860 120 {}
N 5860 120 5860 200 {}
N 5860 200 5860 340 {}
N 5860 340 5880 340 {}
N 5920 370 5920 440 {}
N 5920 440 5950 440 {}
N 5920 340 6000 340 {}
N 5920 250 6120 250 {}
N 6120 250 6320 250 {}
N 6320 250 6520 250 {}
N 6520 250 6720 250 {}
N 7120 90 7120 0 {}
N 7120 150 7120 250 {}
N 7120 120 7200 120 {}
N 7320 90 7320 0 {}
N 7320 150 7320 250 {}
N 7280 120 7260 120 {}
N 7260 120 7260 200 {}
N 7320 120 7400 120 {}
N 7520 90 7520 0 {}
N 7520 150 7520 250 {}
N 7480 120 7460 120 {}
N 7460 120 7460 200 {}
N 7520 120 7600 120 {}
N 7720 90 7720 0 {}
N 7720 150 7720 250 {}
N 7680 120 7660 120 {}
N 7660 120 7660 200 {}
N 7720 120 7800 120 {}
N 7920 90 7920 0 {}
N 7920 150 7920 250 {}
N 7880 120 7860 120 {}
N 7860 120 7860 200 {}
N 7920 120 8000 120 {}
N 7120 310 7120 250 {}
N 7080 120 7060 120 {}
N 7060 120 7060 200 {}
N 7060 200 7060 340 {}
N 7060 340 7080 340 {}
N 7120 370 7120 440 {}
N 7120 440 7150 440 {}
N 7120 340 7200 340 {}
N 7120 250 7320 250 {}
N 7320 250 7520 250 {}
N 7520 250 7720 250 {}
N 7720 250 7920 250 {}
N 8320 90 8320 0 {}
N 8320 150 8320 250 {}
N 8320 120 8400 120 {}
N 8520 90 8520 0 {}
N 8520 150 8520 250 {}
N 8480 120 8460 120 {}
N 8460 120 8460 200 {}
N 8520 120 8600 120 {}
N 8320 310 8320 250 {}
N 8280 120 8260 120 {}
N 8260 120 8260 200 {}
N 8260 200 8260 340 {}
N 8260 340 8280 340 {}
N 8320 370 8320 440 {}
N 8320 440 8350 440 {}
N 8320 340 8400 340 {}
N 8320 250 8520 250 {}
N 620 200 1060 200 {}
N 1060 200 1260 200 {}
N 1260 200 1460 200 {}
N 1460 200 1660 200 {}
N 1660 200 2060 200 {}
N 2060 200 2260 200 {}
N 2260 200 2460 200 {}
N 4660 200 4860 200 {}
N 4860 200 5060 200 {}
N 5060 200 5260 200 {}
N 5260 200 5460 200 {}
N 5460 200 5860 200 {}
N 5860 200 6060 200 {}
N 6060 200 6260 200 {}
N 6260 200 6460 200 {}
N 6460 200 6660 200 {}
N 6660 200 7060 200 {}
N 7060 200 7260 200 {}
N 7260 200 7460 200 {}
N 7460 200 7660 200 {}
N 7660 200 7860 200 {}
N 7860 200 8260 200 {}
N 8260 200 8460 200 {}
N -100 0 620 0 {}
N 620 0 1120 0 {}
N 1120 0 1320 0 {}
N 1320 0 1520 0 {}
N 1520 0 1720 0 {}
N 1720 0 2120 0 {}
N 2120 0 2320 0 {}
N 2320 0 2520 0 {}
N 4720 0 4920 0 {}
N 4920 0 5120 0 {}
N 5120 0 5320 0 {}
N 5320 0 5520 0 {}
N 5520 0 5920 0 {}
N 5920 0 6120 0 {}
N 6120 0 6320 0 {}
N 6320 0 6520 0 {}
N 6520 0 6720 0 {}
N 6720 0 7120 0 {}
N 7120 0 7320 0 {}
N 7320 0 7520 0 {}
N 7520 0 7720 0 {}
N 7720 0 7920 0 {}
N 7920 0 8320 0 {}
N 8320 0 8520 0 {}
N -100 1100 120 1100 {}
N 120 1100 520 1100 {}
N 520 1100 720 1100 {}
N 720 1100 1120 1100 {}
N -100 1300 220 1300 {}
N 220 1300 220 1390 {}
N -100 1700 220 1700 {}
N 220 1700 220 1610 {}
N 220 1450 220 1500 {}
N 220 1500 220 1550 {}
N 220 1500 320 1500 {}
N 180 1420 150 1420 {}
N 150 1420 150 1500 {}
N 150 1500 150 1580 {}
N 150 1580 180 1580 {}
N 50 1500 150 1500 {}
N 220 1420 300 1420 {}
N 220 1580 300 1580 {}
