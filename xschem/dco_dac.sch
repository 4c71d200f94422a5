v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=dac9}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=dac8}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=dac7}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=dac6}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=dac5}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=dac4}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=dac3}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=dac2}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=dac1}
C {ipin.sym} -400 -120 0 0 {name=p14 lab=dac0}
C {opin.sym} -400 -100 0 0 {name=p15 lab=vbp}
C {opin.sym} -400 -80 0 0 {name=p16 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min size} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {min size} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MOFF L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {min size, off clamp} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {min size, off clamp} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {min size, off clamp} 1080 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MREF L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=240 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {long, unit for dac} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MBASE L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1000 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {base, about dac full scale} 1600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MU0 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=du0}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {long, unit x1} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=dac0}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=du0}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {small switch, ron not critical} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MU1 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l37 lab=du1}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 280 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vss}
T {long, unit x2} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MS1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=dac1}
C {lab_pin.sym} 540 230 0 0 {name=l43 lab=du1}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vss}
T {small switch, ron not critical} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MU2 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=du2}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 800 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vss}
T {long, unit x4} 820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=dac2}
C {lab_pin.sym} 1060 230 0 0 {name=l51 lab=du2}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vss}
T {small switch, ron not critical} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MU3 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l53 lab=du3}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1320 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vss}
T {long, unit x8} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=dac3}
C {lab_pin.sym} 1580 230 0 0 {name=l59 lab=du3}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vss}
T {small switch, ron not critical} 1600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 0 {name=MU4 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 0 {name=l61 lab=du4}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1840 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=vss}
T {long, unit x16} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=dac4}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=du4}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {small switch, ron not critical} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MU5 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=du5}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
T {long, unit x32} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MS5 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=dac5}
C {lab_pin.sym} 540 430 0 0 {name=l75 lab=du5}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=vss}
T {small switch, ron not critical} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MU6 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=64 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=du6}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
T {long, unit x64} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MS6 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=dac6}
C {lab_pin.sym} 1060 430 0 0 {name=l83 lab=du6}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=vss}
T {small switch, ron not critical} 1080 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MU7 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=128 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l85 lab=du7}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1320 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=vss}
T {long, unit x128} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MS7 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=dac7}
C {lab_pin.sym} 1580 430 0 0 {name=l91 lab=du7}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=vss}
T {small switch, ron not critical} 1600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MU8 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=256 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l93 lab=du8}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 1840 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=vss}
T {long, unit x256} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS8 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=dac8}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=du8}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {small switch, ron not critical} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MU9 L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=512 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=du9}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
T {long, unit x512} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MS9 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 500 600 0 0 {name=l106 lab=dac9}
C {lab_pin.sym} 540 630 0 0 {name=l107 lab=du9}
C {lab_pin.sym} 540 600 0 0 {name=l108 lab=vss}
T {small switch, ron not critical} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPD L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 760 600 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 800 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l112 lab=vdd}
T {2x min length, 1:5 to ring} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPN L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 1020 600 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 1060 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l116 lab=vdd}
T {2x min length, 1:1} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MND L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1320 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l120 lab=vss}
T {2x min length, 1:5 to ring} 1340 590 0 0 0.2 0.2 {}
C {capa.sym} 1560 600 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 1560 570 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 1560 630 0 0 {name=l122 lab=vss}
T {wire estimate} 1600 590 0 0 0.2 0.2 {}
C {capa.sym} 1820 600 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1820 570 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} 1820 630 0 0 {name=l124 lab=vss}
T {wire estimate} 1860 590 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 0 770 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 0 830 0 0 {name=l126 lab=vss}
T {wire estimate} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 260 800 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 260 770 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 260 830 0 0 {name=l128 lab=vss}
T {wire estimate} 300 790 0 0 0.2 0.2 {}
C {capa.sym} 520 800 0 0 {name=Cw5 m=1 value=0.5f}
C {lab_pin.sym} 520 770 0 0 {name=l129 lab=du0}
C {lab_pin.sym} 520 830 0 0 {name=l130 lab=vss}
T {wire estimate} 560 790 0 0 0.2 0.2 {}
C {capa.sym} 780 800 0 0 {name=Cw6 m=1 value=0.5f}
C {lab_pin.sym} 780 770 0 0 {name=l131 lab=du1}
C {lab_pin.sym} 780 830 0 0 {name=l132 lab=vss}
T {wire estimate} 820 790 0 0 0.2 0.2 {}
C {capa.sym} 1040 800 0 0 {name=Cw7 m=1 value=0.5f}
C {lab_pin.sym} 1040 770 0 0 {name=l133 lab=du2}
C {lab_pin.sym} 1040 830 0 0 {name=l134 lab=vss}
T {wire estimate} 1080 790 0 0 0.2 0.2 {}
C {capa.sym} 1300 800 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 1300 770 0 0 {name=l135 lab=du3}
C {lab_pin.sym} 1300 830 0 0 {name=l136 lab=vss}
T {wire estimate} 1340 790 0 0 0.2 0.2 {}
C {capa.sym} 1560 800 0 0 {name=Cw9 m=1 value=0.5f}
C {lab_pin.sym} 1560 770 0 0 {name=l137 lab=du4}
C {lab_pin.sym} 1560 830 0 0 {name=l138 lab=vss}
T {wire estimate} 1600 790 0 0 0.2 0.2 {}
C {capa.sym} 1820 800 0 0 {name=Cw10 m=1 value=0.5f}
C {lab_pin.sym} 1820 770 0 0 {name=l139 lab=du5}
C {lab_pin.sym} 1820 830 0 0 {name=l140 lab=vss}
T {wire estimate} 1860 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cw11 m=1 value=0.5f}
C {lab_pin.sym} 0 970 0 0 {name=l141 lab=du6}
C {lab_pin.sym} 0 1030 0 0 {name=l142 lab=vss}
T {wire estimate} 40 990 0 0 0.2 0.2 {}
C {capa.sym} 260 1000 0 0 {name=Cw12 m=1 value=0.5f}
C {lab_pin.sym} 260 970 0 0 {name=l143 lab=du7}
C {lab_pin.sym} 260 1030 0 0 {name=l144 lab=vss}
T {wire estimate} 300 990 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=Cw13 m=1 value=0.5f}
C {lab_pin.sym} 520 970 0 0 {name=l145 lab=du8}
C {lab_pin.sym} 520 1030 0 0 {name=l146 lab=vss}
T {wire estimate} 560 990 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=Cw14 m=1 value=0.5f}
C {lab_pin.sym} 780 970 0 0 {name=l147 lab=du9}
C {lab_pin.sym} 780 1030 0 0 {name=l148 lab=vss}
T {wire estimate} 820 990 0 0 0.2 0.2 {}
