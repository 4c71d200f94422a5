v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=osc}
C {opin.sym} -400 -320 0 0 {name=p4 lab=ck}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=b1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=osc}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small, light ring load} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=osc}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {small, light ring load} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 lab=b2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {fan-out 3} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {fan-out 3} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP3 L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {drives divider and out_buf} 1080 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN3 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=b2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {drives divider and out_buf} 1340 -10 0 0 0.2 0.2 {}
C {capa.sym} 1560 0 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1560 30 0 0 {name=l26 lab=vss}
T {wire estimate} 1600 -10 0 0 0.2 0.2 {}
C {capa.sym} 1820 0 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
T {wire estimate} 1860 -10 0 0 0.2 0.2 {}
