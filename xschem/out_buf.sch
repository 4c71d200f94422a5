v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -340 0 0 {name=p4 lab=clk_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=b1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small, light load on ck} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=b1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ck}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {small, light load on ck} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=b2}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {taper 2.5} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=0.15 W=1.25 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=b1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {taper 2.5} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=b3}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=b2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {taper 2.4} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=b3}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=b2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {taper 2.4} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4 L=0.15 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=clk_out}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=b3}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {100 fF load, 120 ps edge at ss} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MN4 L=0.15 W=3.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=clk_out}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=b3}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {100 fF load, 120 ps edge at ss} 2140 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 0 270 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 0 330 0 0 {name=l34 lab=vss}
T {wire estimate} 40 290 0 0 0.2 0.2 {}
C {capa.sym} 300 300 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 300 270 0 0 {name=l35 lab=b2}
C {lab_pin.sym} 300 330 0 0 {name=l36 lab=vss}
T {wire estimate} 340 290 0 0 0.2 0.2 {}
C {capa.sym} 600 300 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 600 270 0 0 {name=l37 lab=b3}
C {lab_pin.sym} 600 330 0 0 {name=l38 lab=vss}
T {wire estimate} 640 290 0 0 0.2 0.2 {}
