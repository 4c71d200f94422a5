v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable and off clamps} -40 -160 0 0 0.4 0.4 {}
T {reference and cascode bias} 760 -160 0 0 0.4 0.4 {}
T {output and replica common gates, ring mirrors} 1560 -160 0 0 0.4 0.4 {}
T {base and bleed} 2160 -160 0 0 0.4 0.4 {}
T {five binary LSBs} -40 400 0 0 0.4 0.4 {}
T {31 thermometer segments of 32 units, one array element each} -40 940 0 0 0.4 0.4 {}
T {row and column decode of dac9..dac5 (out = A | B & C)} 1560 940 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=dac9}
C {ipin.sym} -400 0 0 0 {name=p6 lab=dac8}
C {ipin.sym} -400 20 0 0 {name=p7 lab=dac7}
C {ipin.sym} -400 40 0 0 {name=p8 lab=dac6}
C {ipin.sym} -400 60 0 0 {name=p9 lab=dac5}
C {ipin.sym} -400 80 0 0 {name=p10 lab=dac4}
C {ipin.sym} -400 100 0 0 {name=p11 lab=dac3}
C {ipin.sym} -400 120 0 0 {name=p12 lab=dac2}
C {ipin.sym} -400 140 0 0 {name=p13 lab=dac1}
C {ipin.sym} -400 160 0 0 {name=p14 lab=dac0}
C {opin.sym} -400 180 0 0 {name=p15 lab=vbp}
C {opin.sym} -400 200 0 0 {name=p16 lab=vbn}
N 20 30 20 50 {lab=enb}
N 20 50 20 70 {lab=enb}
N 20 50 60 50 {lab=enb}
N -20 0 -20 50 {lab=en}
N -20 50 -20 100 {lab=en}
N -60 50 -20 50 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -60 50 0 0 {name=l5 lab=en}
C {lab_pin.sym} 60 50 0 1 {name=l6 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MOFF L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=enb}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 580 100 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 620 130 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l18 lab=vss}
T {min size} 40 -60 0 0 0.2 0.2 {}
N 820 130 820 170 {lab=dref}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MKR L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MREF L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=120 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 780 100 0 0 {name=l20 lab=vk}
C {lab_pin.sym} 820 100 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=vss}
T {120 units, diode through its cascode} 840 240 0 0 0.2 0.2 {}
T {one finger a 32 units, as every cascode} 840 40 0 0 0.2 0.2 {}
N 1020 30 1020 50 {lab=vq}
N 1020 50 1020 70 {lab=vq}
N 980 0 980 50 {lab=vq}
N 980 50 1020 50 {lab=vq}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MQP L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MQN L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1020 130 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 980 50 0 0 {name=l30 lab=vq}
T {32 units} 1040 120 0 0 0.2 0.2 {}
N 1220 30 1220 50 {lab=vk}
N 1220 50 1220 70 {lab=vk}
N 1180 50 1220 50 {lab=vk}
N 1180 50 1180 100 {lab=vk}
N 1180 100 1180 200 {lab=vk}
N 1220 50 1300 50 {lab=vk}
N 1300 50 1300 70 {lab=vk}
N 1220 130 1220 170 {lab=dq}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MQM L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MQT L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MQB L=1.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=CQ model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l33 lab=vq}
C {lab_pin.sym} 1220 100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1300 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1300 50 0 1 {name=l38 lab=vk}
T {1:1 copy} 1240 -60 0 0 0.2 0.2 {}
T {long, triode: sets the unit drains near 0.2 V} 1240 240 0 0 0.2 0.2 {}
T {holds vk} 1320 140 0 0 0.2 0.2 {}
N 1420 30 1420 50 {lab=vcg}
N 1420 50 1420 70 {lab=vcg}
N 1380 50 1420 50 {lab=vcg}
N 1380 50 1380 100 {lab=vcg}
N 1380 100 1380 200 {lab=vcg}
N 1420 50 1460 50 {lab=vcg}
N 1420 130 1420 170 {lab=dr}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MQC L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MCGR L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MQR L=4 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l41 lab=vq}
C {lab_pin.sym} 1420 100 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1460 50 0 1 {name=l45 lab=vcg}
T {current density of MCO at mid-code} 1440 90 0 0 0.2 0.2 {}
T {long, triode: puts so and sd near 0.4 V} 1440 240 0 0 0.2 0.2 {}
N 1620 30 1620 50 {lab=vbp}
N 1620 50 1620 70 {lab=vbp}
N 1580 0 1580 50 {lab=vbp}
N 1580 50 1620 50 {lab=vbp}
N 1620 50 1660 50 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPD L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MCO L=0.5 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1660 50 0 1 {name=l48 lab=vbp}
C {lab_pin.sym} 1580 100 0 0 {name=l49 lab=vcg}
C {lab_pin.sym} 1620 100 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1620 130 0 0 {name=l51 lab=so}
T {ring PMOS starve devices mirror it 4.5:1} 1640 -60 0 0 0.2 0.2 {}
T {wide, weak inversion: so moves little with code} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MCD L=0.5 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l53 lab=vcg}
C {lab_pin.sym} 1820 100 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1820 130 0 0 {name=l55 lab=sd}
T {replica of MCO, holds sd on so} 1840 140 0 0 0.2 0.2 {}
N 2020 30 2020 50 {lab=vbn}
N 2020 50 2020 70 {lab=vbn}
N 1980 100 1980 50 {lab=vbn}
N 1980 50 2020 50 {lab=vbn}
N 2020 50 2060 50 {lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPN L=0.3 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MND L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 2020 130 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2060 50 0 1 {name=l61 lab=vbn}
T {1:1 copy of MPD} 2040 -60 0 0 0.2 0.2 {}
T {ring NMOS starve devices 4.5:1} 2040 140 0 0 0.2 0.2 {}
N 2220 130 2220 170 {lab=dbase}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MKB L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=25 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MBASE L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=800 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l62 lab=so}
C {lab_pin.sym} 2180 100 0 0 {name=l63 lab=vk}
C {lab_pin.sym} 2220 100 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 2220 230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l67 lab=vss}
T {800 units of half the area, the base needs no matching} 2240 240 0 0 0.2 0.2 {}
N 2420 130 2420 170 {lab=dbleed}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MKD L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=25 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MBLD L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=800 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l68 lab=sd}
C {lab_pin.sym} 2380 100 0 0 {name=l69 lab=vk}
C {lab_pin.sym} 2420 100 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 2420 230 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l73 lab=vss}
T {bleed equal to the base, so so and sd carry equal currents at mid-code} 2440 40 0 0 0.2 0.2 {}
C {capa.sym} 2700 100 0 0 {name=Cwlong[8:0] m=1 value=5f}
C {lab_pin.sym} 2700 70 0 0 {name=l74 lab=vbp,vbn,ibias,vk,vcg,so,sd,enb,vq}
C {lab_pin.sym} 2700 130 0 0 {name=l75 lab=vss}
T {long nets, wire estimate} 2740 90 0 0 0.2 0.2 {}
N 20 530 20 550 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
N 20 550 20 570 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
N 20 550 60 550 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
N -20 500 -20 550 {lab=dac4,dac3,dac2,dac1,dac0}
N -20 550 -20 600 {lab=dac4,dac3,dac2,dac1,dac0}
N -60 550 -20 550 {lab=dac4,dac3,dac2,dac1,dac0}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MIP[4:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIN[4:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l104 lab=vss}
C {lab_pin.sym} -60 550 0 0 {name=l105 lab=dac4,dac3,dac2,dac1,dac0}
C {lab_pin.sym} 60 550 0 1 {name=l106 lab=dacb4,dacb3,dacb2,dacb1,dacb0}
T {min size} 40 440 0 0 0.2 0.2 {}
N 220 530 220 550 {lab=ga4,ga3,ga2,ga1,ga0}
N 220 550 220 570 {lab=ga4,ga3,ga2,ga1,ga0}
N 220 550 260 550 {lab=ga4,ga3,ga2,ga1,ga0}
N 180 500 180 550 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
N 180 550 180 600 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
N 140 550 180 550 {lab=dacb4,dacb3,dacb2,dacb1,dacb0}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MDAP[4:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MDAN[4:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 140 550 0 0 {name=l111 lab=dacb4,dacb3,dacb2,dacb1,dacb0}
C {lab_pin.sym} 260 550 0 1 {name=l112 lab=ga4,ga3,ga2,ga1,ga0}
N 420 530 420 550 {lab=gb4,gb3,gb2,gb1,gb0}
N 420 550 420 570 {lab=gb4,gb3,gb2,gb1,gb0}
N 420 550 460 550 {lab=gb4,gb3,gb2,gb1,gb0}
N 380 500 380 550 {lab=dac4,dac3,dac2,dac1,dac0}
N 380 550 380 600 {lab=dac4,dac3,dac2,dac1,dac0}
N 340 550 380 550 {lab=dac4,dac3,dac2,dac1,dac0}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MDBP[4:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MDBN[4:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 340 550 0 0 {name=l117 lab=dac4,dac3,dac2,dac1,dac0}
C {lab_pin.sym} 460 550 0 1 {name=l118 lab=gb4,gb3,gb2,gb1,gb0}
T {drivers rise fast and fall slowly, so each switch pair makes before it breaks} 140 420 0 0 0.2 0.2 {}
N 620 630 620 650 {lab=dk4,dk3,dk2,dk1,dk0}
N 620 650 720 650 {lab=dk4,dk3,dk2,dk1,dk0}
N 720 650 720 670 {lab=dk4,dk3,dk2,dk1,dk0}
N 720 650 820 650 {lab=dk4,dk3,dk2,dk1,dk0}
N 820 650 820 630 {lab=dk4,dk3,dk2,dk1,dk0}
N 720 730 720 760 {lab=du4,du3,du2,du1,du0}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MS[4:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MSD[4:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MK[4:0] L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l119 lab=so}
C {lab_pin.sym} 580 600 0 0 {name=l120 lab=ga4,ga3,ga2,ga1,ga0}
C {lab_pin.sym} 620 600 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l122 lab=sd}
C {lab_pin.sym} 780 600 0 0 {name=l123 lab=gb4,gb3,gb2,gb1,gb0}
C {lab_pin.sym} 820 600 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l125 lab=vk}
C {lab_pin.sym} 720 700 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 720 650 0 0 {name=l127 lab=dk4,dk3,dk2,dk1,dk0}
C {lab_pin.sym} 720 760 0 0 {name=l128 lab=du4,du3,du2,du1,du0}
T {small, low charge} 640 560 0 0 0.2 0.2 {}
T {own cascode, so the unit drain stays put while its current is steered} 740 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MU0 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MU1 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MU2 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MU3 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MU4 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l129 lab=du0}
C {lab_pin.sym} 1120 770 0 0 {name=l130 lab=du1}
C {lab_pin.sym} 1320 770 0 0 {name=l131 lab=du2}
C {lab_pin.sym} 1520 770 0 0 {name=l132 lab=du3}
C {lab_pin.sym} 1720 770 0 0 {name=l133 lab=du4}
C {lab_pin.sym} 880 800 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1080 800 0 0 {name=l135 lab=ibias}
C {lab_pin.sym} 1280 800 0 0 {name=l136 lab=ibias}
C {lab_pin.sym} 1480 800 0 0 {name=l137 lab=ibias}
C {lab_pin.sym} 1680 800 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 920 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1120 830 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 1320 830 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1720 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1720 800 0 1 {name=l148 lab=vss}
T {units 2/4 um, four times the old unit's area for matching} 900 860 0 0 0.2 0.2 {}
C {capa.sym} 1900 600 0 0 {name=Cwlsb[19:0] m=1 value=0.5f}
C {lab_pin.sym} 1900 570 0 0 {name=l149 lab=dacb4,dacb3,dacb2,dacb1,dacb0,ga4,ga3,ga2,ga1,ga0,gb4,gb3,gb2,gb1,gb0,dk4,dk3,dk2,dk1,dk0}
C {lab_pin.sym} 1900 630 0 0 {name=l150 lab=vss}
C {capa.sym} 2100 600 0 0 {name=Cwdu[4:0] m=1 value=0.5f}
C {lab_pin.sym} 2100 570 0 0 {name=l151 lab=du4,du3,du2,du1,du0}
C {lab_pin.sym} 2100 630 0 0 {name=l152 lab=vss}
T {wire estimates} 1940 640 0 0 0.2 0.2 {}
N 20 1130 20 1150 {lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
N 20 1150 20 1170 {lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
N 20 1150 120 1150 {lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
N 120 1150 220 1150 {lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
N 220 1150 220 1170 {lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
N 20 1230 20 1250 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 220 1230 220 1250 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 20 1250 120 1250 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 120 1250 220 1250 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 20 1250 20 1270 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 220 1250 220 1270 {lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
N 220 1330 220 1350 {lab=sy30,sy29,sy28,sy27,sy26,sy25,sy24,sy23,sy22,sy21,sy20,sy19,sy18,sy17,sy16,sy15,sy14,sy13,sy12,sy11,sy10,sy9,sy8,sy7,sy6,sy5,sy4,sy3,sy2,sy1,sy0}
N 220 1350 220 1370 {lab=sy30,sy29,sy28,sy27,sy26,sy25,sy24,sy23,sy22,sy21,sy20,sy19,sy18,sy17,sy16,sy15,sy14,sy13,sy12,sy11,sy10,sy9,sy8,sy7,sy6,sy5,sy4,sy3,sy2,sy1,sy0}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MSAP[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSBP[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MSCP[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MSAN[30:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MSBN[30:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MSCN[30:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMS1 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=lMS2 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=lMS3 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=lMS4 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=lMS5 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=lMS6 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=lMS7 lab=vss}
C {lab_pin.sym} 220 1430 0 0 {name=lMS8 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=lMS9 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=lMS10 lab=vss,vss,vss,vss,vss,vss,vss,vss,r3,r3,r3,r3,r3,r3,r3,r3,dac9,dac9,dac9,dac9,dac9,dac9,dac9,dac9,r1,r1,r1,r1,r1,r1,r1}
C {lab_pin.sym} -20 1300 0 0 {name=lMS11 lab=vss,vss,vss,vss,vss,vss,vss,vss,r3,r3,r3,r3,r3,r3,r3,r3,dac9,dac9,dac9,dac9,dac9,dac9,dac9,dac9,r1,r1,r1,r1,r1,r1,r1}
C {lab_pin.sym} -20 1200 0 0 {name=lMS12 lab=r3,r3,r3,r3,r3,r3,r3,r3,dac9,dac9,dac9,dac9,dac9,dac9,dac9,dac9,r1,r1,r1,r1,r1,r1,r1,r1,vdd,vdd,vdd,vdd,vdd,vdd,vdd}
C {lab_pin.sym} 180 1300 0 0 {name=lMS13 lab=r3,r3,r3,r3,r3,r3,r3,r3,dac9,dac9,dac9,dac9,dac9,dac9,dac9,dac9,r1,r1,r1,r1,r1,r1,r1,r1,vdd,vdd,vdd,vdd,vdd,vdd,vdd}
C {lab_pin.sym} 180 1200 0 0 {name=lMS14 lab=c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1}
C {lab_pin.sym} 180 1400 0 0 {name=lMS15 lab=c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1,vdd,c7,c6,c5,dac7,c3,c2,c1}
C {lab_pin.sym} 120 1150 0 0 {name=lMS16 lab=sx30,sx29,sx28,sx27,sx26,sx25,sx24,sx23,sx22,sx21,sx20,sx19,sx18,sx17,sx16,sx15,sx14,sx13,sx12,sx11,sx10,sx9,sx8,sx7,sx6,sx5,sx4,sx3,sx2,sx1,sx0}
C {lab_pin.sym} 120 1250 0 0 {name=lMS17 lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 220 1350 0 1 {name=lMS18 lab=sy30,sy29,sy28,sy27,sy26,sy25,sy24,sy23,sy22,sy21,sy20,sy19,sy18,sy17,sy16,sy15,sy14,sy13,sy12,sy11,sy10,sy9,sy8,sy7,sy6,sy5,sy4,sy3,sy2,sy1,sy0}
N 420 1230 420 1250 {lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
N 420 1250 420 1270 {lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
N 420 1250 460 1250 {lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MSTP[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MSTN[30:0] L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=lMS19 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=lMS20 lab=vdd}
C {lab_pin.sym} 420 1330 0 0 {name=lMS21 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=lMS22 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=lMS23 lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 380 1300 0 0 {name=lMS24 lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 460 1250 0 1 {name=lMS25 lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
T {AOI21 and inverter: tb = !(A | B & C), rising edges fast, falling edges slow} 0 1000 0 0 0.2 0.2 {}
T {so each segment's switch pair makes before it breaks} 0 1030 0 0 0.2 0.2 {}
N 620 1330 620 1350 {lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
N 620 1350 720 1350 {lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
N 720 1350 720 1370 {lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
N 720 1350 820 1350 {lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
N 820 1350 820 1330 {lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
N 720 1430 720 1450 {lab=dus30,dus29,dus28,dus27,dus26,dus25,dus24,dus23,dus22,dus21,dus20,dus19,dus18,dus17,dus16,dus15,dus14,dus13,dus12,dus11,dus10,dus9,dus8,dus7,dus6,dus5,dus4,dus3,dus2,dus1,dus0}
N 720 1450 720 1470 {lab=dus30,dus29,dus28,dus27,dus26,dus25,dus24,dus23,dus22,dus21,dus20,dus19,dus18,dus17,dus16,dus15,dus14,dus13,dus12,dus11,dus10,dus9,dus8,dus7,dus6,dus5,dus4,dus3,dus2,dus1,dus0}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MSW[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MSWD[30:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MKS[30:0] L=1 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MUS[30:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=ls1 lab=so}
C {lab_pin.sym} 580 1300 0 0 {name=ls2 lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {lab_pin.sym} 620 1300 0 1 {name=ls3 lab=vss}
C {lab_pin.sym} 820 1270 0 0 {name=ls4 lab=sd}
C {lab_pin.sym} 780 1300 0 0 {name=ls5 lab=tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0}
C {lab_pin.sym} 820 1300 0 1 {name=ls6 lab=vss}
C {lab_pin.sym} 680 1400 0 0 {name=ls7 lab=vk}
C {lab_pin.sym} 720 1400 0 1 {name=ls8 lab=vss}
C {lab_pin.sym} 680 1500 0 0 {name=ls9 lab=ibias}
C {lab_pin.sym} 720 1500 0 1 {name=ls10 lab=vss}
C {lab_pin.sym} 720 1530 0 0 {name=ls11 lab=vss}
C {lab_pin.sym} 720 1350 0 0 {name=ls12 lab=dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0}
C {lab_pin.sym} 720 1450 0 1 {name=ls13 lab=dus30,dus29,dus28,dus27,dus26,dus25,dus24,dus23,dus22,dus21,dus20,dus19,dus18,dus17,dus16,dus15,dus14,dus13,dus12,dus11,dus10,dus9,dus8,dus7,dus6,dus5,dus4,dus3,dus2,dus1,dus0}
T {32 units of 2/4 um, each segment one instance} 740 1540 0 0 0.2 0.2 {}
C {capa.sym} 1000 1300 0 0 {name=Cwseg[123:0] m=1 value=0.5f}
C {lab_pin.sym} 1000 1270 0 0 {name=ls14 lab=t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0,tb30,tb29,tb28,tb27,tb26,tb25,tb24,tb23,tb22,tb21,tb20,tb19,tb18,tb17,tb16,tb15,tb14,tb13,tb12,tb11,tb10,tb9,tb8,tb7,tb6,tb5,tb4,tb3,tb2,tb1,tb0,dks30,dks29,dks28,dks27,dks26,dks25,dks24,dks23,dks22,dks21,dks20,dks19,dks18,dks17,dks16,dks15,dks14,dks13,dks12,dks11,dks10,dks9,dks8,dks7,dks6,dks5,dks4,dks3,dks2,dks1,dks0,dus30,dus29,dus28,dus27,dus26,dus25,dus24,dus23,dus22,dus21,dus20,dus19,dus18,dus17,dus16,dus15,dus14,dus13,dus12,dus11,dus10,dus9,dus8,dus7,dus6,dus5,dus4,dus3,dus2,dus1,dus0}
C {lab_pin.sym} 1000 1330 0 0 {name=ls15 lab=vss}
T {wire estimates} 1040 1290 0 0 0.2 0.2 {}
N 1620 1130 1620 1150 {lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
N 1620 1150 1620 1170 {lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
N 1620 1150 1720 1150 {lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
N 1720 1150 1820 1150 {lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
N 1820 1150 1820 1170 {lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
N 1620 1230 1620 1250 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1820 1230 1820 1250 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1620 1250 1720 1250 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1720 1250 1820 1250 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1620 1250 1620 1270 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1820 1250 1820 1270 {lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
N 1820 1330 1820 1350 {lab=dy8,dy7,dy6,dy5,dy4,dy3,dy2,dy1,dy0}
N 1820 1350 1820 1370 {lab=dy8,dy7,dy6,dy5,dy4,dy3,dy2,dy1,dy0}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MRAP[8:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MRBP[8:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MRCP[8:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MRAN[8:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MRBN[8:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MRCN[8:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=lMR1 lab=vdd}
C {lab_pin.sym} 1620 1100 0 1 {name=lMR2 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=lMR3 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=lMR4 lab=vdd}
C {lab_pin.sym} 1620 1330 0 0 {name=lMR5 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=lMR6 lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=lMR7 lab=vss}
C {lab_pin.sym} 1820 1430 0 0 {name=lMR8 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=lMR9 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=lMR10 lab=dac9,vss,dac7,c2,dac7,dac6,vss,vss,vss}
C {lab_pin.sym} 1580 1300 0 0 {name=lMR11 lab=dac9,vss,dac7,c2,dac7,dac6,vss,vss,vss}
C {lab_pin.sym} 1580 1200 0 0 {name=lMR12 lab=dac8,dac9,dac6,dac5,dac6,dac5,dac7,dac7,c6}
C {lab_pin.sym} 1780 1300 0 0 {name=lMR13 lab=dac8,dac9,dac6,dac5,dac6,dac5,dac7,dac7,c6}
C {lab_pin.sym} 1780 1200 0 0 {name=lMR14 lab=vdd,dac8,vdd,vdd,dac5,vdd,p65,dac6,dac5}
C {lab_pin.sym} 1780 1400 0 0 {name=lMR15 lab=vdd,dac8,vdd,vdd,dac5,vdd,p65,dac6,dac5}
C {lab_pin.sym} 1720 1150 0 0 {name=lMR16 lab=dx8,dx7,dx6,dx5,dx4,dx3,dx2,dx1,dx0}
C {lab_pin.sym} 1720 1250 0 0 {name=lMR17 lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
C {lab_pin.sym} 1820 1350 0 1 {name=lMR18 lab=dy8,dy7,dy6,dy5,dy4,dy3,dy2,dy1,dy0}
N 2020 1230 2020 1250 {lab=r1,r3,c2,c1,c3,p65,c5,c6,c7}
N 2020 1250 2020 1270 {lab=r1,r3,c2,c1,c3,p65,c5,c6,c7}
N 2020 1250 2060 1250 {lab=r1,r3,c2,c1,c3,p65,c5,c6,c7}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MRTP[8:0] L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MRTN[8:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=lMR19 lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=lMR20 lab=vdd}
C {lab_pin.sym} 2020 1330 0 0 {name=lMR21 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=lMR22 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=lMR23 lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
C {lab_pin.sym} 1980 1300 0 0 {name=lMR24 lab=dn8,dn7,dn6,dn5,dn4,dn3,dn2,dn1,dn0}
C {lab_pin.sym} 2060 1250 0 1 {name=lMR25 lab=r1,r3,c2,c1,c3,p65,c5,c6,c7}
T {min size, static} 1600 1030 0 0 0.2 0.2 {}
C {capa.sym} 2200 1300 0 0 {name=Cwdec[8:0] m=1 value=3f}
C {lab_pin.sym} 2200 1270 0 0 {name=ld1 lab=r1,r3,c2,c1,c3,p65,c5,c6,c7}
C {lab_pin.sym} 2200 1330 0 0 {name=ld2 lab=vss}
T {row and column lines cross the segment matrix} 2240 1290 0 0 0.2 0.2 {}
