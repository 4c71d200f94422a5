v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1960 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -1940 0 0 {name=p4 lab=open}
C {ipin.sym} -400 -1920 0 0 {name=p5 lab=open_n}
C {opin.sym} -400 -1900 0 0 {name=p6 lab=q}
C {opin.sym} -400 -1880 0 0 {name=p7 lab=q_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=open}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sized for speed} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mtp L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=q}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=open_n}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {sized for speed} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mip L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=q_n}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=q}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {sized for speed} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Min L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=q_n}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=q}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {sized for speed} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mfp1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=fs}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=q_n}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {sized for speed} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mfp2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=q}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=fs}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=open}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {sized for speed} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mfn2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=q}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=fr}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=open_n}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {sized for speed} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mfn1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=fr}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=q_n}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {sized for speed} 2140 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=q}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=vss}
T {wire estimate} 40 190 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 300 170 0 0 {name=l35 lab=q_n}
C {lab_pin.sym} 300 230 0 0 {name=l36 lab=vss}
T {wire estimate} 340 190 0 0 0.2 0.2 {}
