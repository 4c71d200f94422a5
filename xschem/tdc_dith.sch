v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -240 740 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -30 0 0 {name=p3 lab=d}
C {ipin.sym} -240 300 0 0 {name=p4 lab=open}
C {ipin.sym} -240 340 0 0 {name=p5 lab=open_n}
T {input gate, open while start is low} -240 -200 0 0 0.4 0.4 {}
T {hold loop, closed while start is high} 560 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
T {min, the bit has 5 ns to settle} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=Mtp L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 1 {name=l2 lab=vdd}
T {min, passes the high level} 180 -60 0 0 0.2 0.2 {}
N -240 -30 20 -30 {lab=d}
N 20 -30 160 -30 {lab=d}
N 20 30 20 70 {lab=q}
N 20 70 160 70 {lab=q}
N 160 70 160 30 {lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=open}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=open_n}
N -240 300 -160 300 {lab=open}
C {lab_pin.sym} -160 300 0 1 {name=l5 lab=open}
N -240 340 -160 340 {lab=open_n}
C {lab_pin.sym} -160 340 0 1 {name=l6 lab=open_n}
N 160 70 980 70 {lab=q}
C {opin.sym} 980 70 0 0 {name=p6 lab=q}
N 340 70 340 270 {lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mip L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l7 lab=vdd}
T {min, drives two gates} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 340 0 0 {name=Min L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 340 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 370 0 0 {name=l10 lab=vss}
N 380 200 380 340 {lab=q}
N 340 270 380 270 {lab=q}
N 420 230 420 310 {lab=q_n}
N 420 270 460 270 {lab=q_n}
N 460 270 620 270 {lab=q_n}
C {sky130_fd_pr/pfet_01v8.sym} 700 140 0 0 {name=Mfp1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 140 0 1 {name=l11 lab=vdd}
T {min keeper} 740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=Mfp2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 260 0 1 {name=l12 lab=vdd}
T {min, off while open is high} 740 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mfn2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 400 0 1 {name=l13 lab=vss}
T {min, off while open is high} 740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=Mfn1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l14 lab=vss}
T {min keeper} 740 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 720 550 0 0 {name=l16 lab=vss}
N 720 170 720 230 {lab=fs}
C {lab_pin.sym} 720 200 0 1 {name=l17 lab=fs}
N 720 430 720 490 {lab=fr}
C {lab_pin.sym} 720 460 0 1 {name=l18 lab=fr}
N 720 290 720 370 {lab=q}
N 720 330 820 330 {lab=q}
N 820 330 820 70 {lab=q}
N 680 140 620 140 {lab=q_n}
N 620 140 620 520 {lab=q_n}
N 620 520 680 520 {lab=q_n}
C {lab_pin.sym} 680 260 0 0 {name=l19 lab=open}
C {lab_pin.sym} 680 400 0 0 {name=l20 lab=open_n}
N 620 520 620 620 {lab=q_n}
N 620 620 980 620 {lab=q_n}
C {opin.sym} 980 620 0 0 {name=p7 lab=q_n}
C {capa.sym} 900 170 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 900 140 0 0 {name=l21 lab=q}
C {lab_pin.sym} 900 200 0 0 {name=l22 lab=vss}
T {wire estimate} 920 160 0 0 0.2 0.2 {}
C {capa.sym} 900 470 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 900 440 0 0 {name=l23 lab=q_n}
C {lab_pin.sym} 900 500 0 0 {name=l24 lab=vss}
T {wire estimate} 920 460 0 0 0.2 0.2 {}
