v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved stages} 0 -160 0 0 0.4 0.4 {}
T {band bank, one column a bit, three stages each} 1400 -160 0 0 0.4 0.4 {}
T {band bits inverted} 3000 -160 0 0 0.4 0.4 {}
T {plate rail at vdd/2} 3400 -160 0 0 0.4 0.4 {}
N 20 30 20 50 {lab=tp1}
N 20 50 20 70 {lab=tp1}
N 20 50 100 50 {lab=tp1}
N 20 130 20 150 {lab=n1}
N 20 150 20 170 {lab=n1}
N 20 150 120 150 {lab=n1}
N 20 230 20 250 {lab=tn1}
N 20 250 20 270 {lab=tn1}
N 20 250 100 250 {lab=tn1}
N -20 100 -20 150 {lab=osc}
N -20 150 -20 200 {lab=osc}
N -60 150 -20 150 {lab=osc}
N 420 30 420 50 {lab=tp2}
N 420 50 420 70 {lab=tp2}
N 420 50 500 50 {lab=tp2}
N 420 130 420 150 {lab=n2}
N 420 150 420 170 {lab=n2}
N 420 150 520 150 {lab=n2}
N 420 230 420 250 {lab=tn2}
N 420 250 420 270 {lab=tn2}
N 420 250 500 250 {lab=tn2}
N 380 100 380 150 {lab=n1}
N 380 150 380 200 {lab=n1}
N 340 150 380 150 {lab=n1}
N 820 30 820 50 {lab=tp3}
N 820 50 820 70 {lab=tp3}
N 820 50 900 50 {lab=tp3}
N 820 130 820 150 {lab=osc}
N 820 150 820 170 {lab=osc}
N 820 150 920 150 {lab=osc}
N 820 230 820 250 {lab=tn3}
N 820 250 820 270 {lab=tn3}
N 820 250 900 250 {lab=tn3}
N 780 100 780 150 {lab=n2}
N 780 150 780 200 {lab=n2}
N 740 150 780 150 {lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=18 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNS1 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -60 150 0 0 {name=l9 lab=osc}
C {lab_pin.sym} 120 150 0 1 {name=l10 lab=n1}
C {capa.sym} 100 80 0 0 {name=Cwtp1 m=1 value=0.5f}
C {capa.sym} 100 280 0 0 {name=Cwtn1 m=1 value=0.5f}
C {lab_pin.sym} 100 110 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 100 310 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS2 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=18 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP2 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNS2 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 420 330 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 340 150 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 520 150 0 1 {name=l22 lab=n2}
C {capa.sym} 500 80 0 0 {name=Cwtp2 m=1 value=0.5f}
C {capa.sym} 500 280 0 0 {name=Cwtn2 m=1 value=0.5f}
C {lab_pin.sym} 500 110 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 310 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPS3 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=18 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MP3 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN3 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNS3 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 820 330 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 740 150 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 920 150 0 1 {name=l34 lab=osc}
C {capa.sym} 900 80 0 0 {name=Cwtp3 m=1 value=0.5f}
C {capa.sym} 900 280 0 0 {name=Cwtn3 m=1 value=0.5f}
C {lab_pin.sym} 900 110 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 900 310 0 0 {name=l36 lab=vss}
T {2x min length for flicker, sets the current} 60 -20 0 0 0.2 0.2 {}
T {min length, top band speed} 60 90 0 0 0.2 0.2 {}
T {min length, top band speed} 60 190 0 0 0.2 0.2 {}
T {2x min length for flicker, sets the current} 60 290 0 0 0.2 0.2 {}
C {capa.sym} 1100 200 0 0 {name=Cwring[2:0] m=1 value=3f}
C {lab_pin.sym} 1100 170 0 0 {name=l37 lab=osc,n2,n1}
C {lab_pin.sym} 1100 230 0 0 {name=l38 lab=vss}
T {ring nets, one each} 1130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1120 30 0 0 {name=l42 lab=osc}
T {min size, holds osc high while off} 1160 -10 0 0 0.2 0.2 {}
N 1400 30 1400 50 {lab=cb30,cb20,cb10}
N 1400 50 1400 70 {lab=cb30,cb20,cb10}
N 1400 50 1500 50 {lab=cb30,cb20,cb10}
N 1500 50 1600 50 {lab=cb30,cb20,cb10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C0[2:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0 lab=osc,n2,n1}
C {lab_pin.sym} 1400 50 0 0 {name=lp0 lab=cb30,cb20,cb10}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=MB0[2:0] L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 100 0 0 {name=lg0 lab=band0}
C {lab_pin.sym} 1400 130 0 0 {name=ls0 lab=vss}
C {lab_pin.sym} 1400 100 0 1 {name=lb0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 80 0 0 {name=MH0[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 80 0 0 {name=lhg0 lab=bandb0}
C {lab_pin.sym} 1500 110 0 0 {name=lhs0 lab=vmid}
C {lab_pin.sym} 1500 80 0 1 {name=lhb0 lab=vss}
C {capa.sym} 1600 80 0 0 {name=Cwcb0[2:0] m=1 value=0.75f}
C {lab_pin.sym} 1600 110 0 0 {name=lw0 lab=vss}
N 1720 30 1720 50 {lab=cb31,cb21,cb11}
N 1720 50 1720 70 {lab=cb31,cb21,cb11}
N 1720 50 1820 50 {lab=cb31,cb21,cb11}
N 1820 50 1920 50 {lab=cb31,cb21,cb11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=C1[2:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=2 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=lc1 lab=osc,n2,n1}
C {lab_pin.sym} 1720 50 0 0 {name=lp1 lab=cb31,cb21,cb11}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MB1[2:0] L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=lg1 lab=band1}
C {lab_pin.sym} 1720 130 0 0 {name=ls1 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=lb1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MH1[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 80 0 0 {name=lhg1 lab=bandb1}
C {lab_pin.sym} 1820 110 0 0 {name=lhs1 lab=vmid}
C {lab_pin.sym} 1820 80 0 1 {name=lhb1 lab=vss}
C {capa.sym} 1920 80 0 0 {name=Cwcb1[2:0] m=1 value=1f}
C {lab_pin.sym} 1920 110 0 0 {name=lw1 lab=vss}
N 2040 30 2040 50 {lab=cb32,cb22,cb12}
N 2040 50 2040 70 {lab=cb32,cb22,cb12}
N 2040 50 2140 50 {lab=cb32,cb22,cb12}
N 2140 50 2240 50 {lab=cb32,cb22,cb12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=C2[2:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=4 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=lc2 lab=osc,n2,n1}
C {lab_pin.sym} 2040 50 0 0 {name=lp2 lab=cb32,cb22,cb12}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MB2[2:0] L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 100 0 0 {name=lg2 lab=band2}
C {lab_pin.sym} 2040 130 0 0 {name=ls2 lab=vss}
C {lab_pin.sym} 2040 100 0 1 {name=lb2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 80 0 0 {name=MH2[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 80 0 0 {name=lhg2 lab=bandb2}
C {lab_pin.sym} 2140 110 0 0 {name=lhs2 lab=vmid}
C {lab_pin.sym} 2140 80 0 1 {name=lhb2 lab=vss}
C {capa.sym} 2240 80 0 0 {name=Cwcb2[2:0] m=1 value=1.5f}
C {lab_pin.sym} 2240 110 0 0 {name=lw2 lab=vss}
N 2360 30 2360 50 {lab=cb33,cb23,cb13}
N 2360 50 2360 70 {lab=cb33,cb23,cb13}
N 2360 50 2460 50 {lab=cb33,cb23,cb13}
N 2460 50 2560 50 {lab=cb33,cb23,cb13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 0 0 0 {name=C3[2:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=lc3 lab=osc,n2,n1}
C {lab_pin.sym} 2360 50 0 0 {name=lp3 lab=cb33,cb23,cb13}
C {sky130_fd_pr/nfet_01v8.sym} 2340 100 0 0 {name=MB3[2:0] L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 100 0 0 {name=lg3 lab=band3}
C {lab_pin.sym} 2360 130 0 0 {name=ls3 lab=vss}
C {lab_pin.sym} 2360 100 0 1 {name=lb3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 80 0 0 {name=MH3[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 80 0 0 {name=lhg3 lab=bandb3}
C {lab_pin.sym} 2460 110 0 0 {name=lhs3 lab=vmid}
C {lab_pin.sym} 2460 80 0 1 {name=lhb3 lab=vss}
C {capa.sym} 2560 80 0 0 {name=Cwcb3[2:0] m=1 value=2.5f}
C {lab_pin.sym} 2560 110 0 0 {name=lw3 lab=vss}
N 2680 30 2680 50 {lab=cb34,cb24,cb14}
N 2680 50 2680 70 {lab=cb34,cb24,cb14}
N 2680 50 2780 50 {lab=cb34,cb24,cb14}
N 2780 50 2880 50 {lab=cb34,cb24,cb14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2680 0 0 0 {name=C4[2:0] model=cap_mim_m3_1 W=1.45 L=1.45 MF=16 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=lc4 lab=osc,n2,n1}
C {lab_pin.sym} 2680 50 0 0 {name=lp4 lab=cb34,cb24,cb14}
C {sky130_fd_pr/nfet_01v8.sym} 2660 100 0 0 {name=MB4[2:0] L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 100 0 0 {name=lg4 lab=band4}
C {lab_pin.sym} 2680 130 0 0 {name=ls4 lab=vss}
C {lab_pin.sym} 2680 100 0 1 {name=lb4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 80 0 0 {name=MH4[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 80 0 0 {name=lhg4 lab=bandb4}
C {lab_pin.sym} 2780 110 0 0 {name=lhs4 lab=vmid}
C {lab_pin.sym} 2780 80 0 1 {name=lhb4 lab=vss}
C {capa.sym} 2880 80 0 0 {name=Cwcb4[2:0] m=1 value=4.5f}
C {lab_pin.sym} 2880 110 0 0 {name=lw4 lab=vss}
T {1.45 um square units, binary weight, sized for the reach of bands 0 and 31} 1400 -80 0 0 0.2 0.2 {}
T {switch 0.5 um a unit, min length for low ron} 1400 170 0 0 0.2 0.2 {}
T {hold pair 0.42/0.5 um, weak, one of each kind so an off plate centres on vmid, and a longer gate would load it} 1400 200 0 0 0.2 0.2 {}
N 3020 30 3020 50 {lab=bandb4,bandb3,bandb2,bandb1,bandb0}
N 3020 50 3020 70 {lab=bandb4,bandb3,bandb2,bandb1,bandb0}
N 3020 50 3100 50 {lab=bandb4,bandb3,bandb2,bandb1,bandb0}
N 3100 50 3160 50 {lab=bandb4,bandb3,bandb2,bandb1,bandb0}
N 2980 0 2980 50 {lab=band4,band3,band2,band1,band0}
N 2980 50 2980 100 {lab=band4,band3,band2,band1,band0}
N 2940 50 2980 50 {lab=band4,band3,band2,band1,band0}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MIBP[4:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MIBN[4:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=li1 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=li2 lab=vdd}
C {lab_pin.sym} 3020 130 0 0 {name=li3 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=li4 lab=vss}
C {lab_pin.sym} 2940 50 0 0 {name=li5 lab=band4,band3,band2,band1,band0}
C {lab_pin.sym} 3160 50 0 1 {name=li6 lab=bandb4,bandb3,bandb2,bandb1,bandb0}
C {capa.sym} 3100 80 0 0 {name=Cwbb[4:0] m=1 value=2f}
C {lab_pin.sym} 3100 110 0 0 {name=li7 lab=vss}
T {min size, static} 3060 -20 0 0 0.2 0.2 {}
N 3420 30 3420 50 {lab=vmid}
N 3420 50 3420 70 {lab=vmid}
N 3420 50 3520 50 {lab=vmid}
N 3520 50 3600 50 {lab=vmid}
C {sky130_fd_pr/res_high_po.sym} 3420 0 0 0 {name=RM1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3420 100 0 0 {name=RM2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 -30 0 0 {name=lr1 lab=vdd}
C {lab_pin.sym} 3400 0 0 0 {name=lr2 lab=vss}
C {lab_pin.sym} 3400 100 0 0 {name=lr3 lab=vss}
C {lab_pin.sym} 3420 130 0 0 {name=lr4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 80 0 0 {name=CM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3520 110 0 0 {name=lr5 lab=vss}
C {capa.sym} 3600 80 0 0 {name=Cwmid m=1 value=5f}
C {lab_pin.sym} 3600 110 0 0 {name=lr6 lab=vss}
C {lab_pin.sym} 3600 50 0 1 {name=lr7 lab=vmid}
T {100 and 90 kohm, so vmid sits a little below half the supply} 3460 -20 0 0 0.2 0.2 {}
T {holds vmid against the plates' swing} 3560 130 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=band4}
C {ipin.sym} -400 20 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 40 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 60 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 80 0 0 {name=p10 lab=band0}
C {opin.sym} -400 100 0 0 {name=p11 lab=osc}
T {as stage 1} 460 -20 0 0 0.2 0.2 {}
T {as stage 1} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 180 0 0 {name=MHP0[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=lhps0 lab=vmid}
C {lab_pin.sym} 1580 210 0 0 {name=lhpd0 lab=cb30,cb20,cb10}
C {lab_pin.sym} 1540 180 0 0 {name=lhpg0 lab=band0}
C {lab_pin.sym} 1580 180 0 1 {name=lhpb0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1880 180 0 0 {name=MHP1[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 150 0 0 {name=lhps1 lab=vmid}
C {lab_pin.sym} 1900 210 0 0 {name=lhpd1 lab=cb31,cb21,cb11}
C {lab_pin.sym} 1860 180 0 0 {name=lhpg1 lab=band1}
C {lab_pin.sym} 1900 180 0 1 {name=lhpb1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 180 0 0 {name=MHP2[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 150 0 0 {name=lhps2 lab=vmid}
C {lab_pin.sym} 2220 210 0 0 {name=lhpd2 lab=cb32,cb22,cb12}
C {lab_pin.sym} 2180 180 0 0 {name=lhpg2 lab=band2}
C {lab_pin.sym} 2220 180 0 1 {name=lhpb2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 180 0 0 {name=MHP3[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 150 0 0 {name=lhps3 lab=vmid}
C {lab_pin.sym} 2540 210 0 0 {name=lhpd3 lab=cb33,cb23,cb13}
C {lab_pin.sym} 2500 180 0 0 {name=lhpg3 lab=band3}
C {lab_pin.sym} 2540 180 0 1 {name=lhpb3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2840 180 0 0 {name=MHP4[2:0] L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 150 0 0 {name=lhps4 lab=vmid}
C {lab_pin.sym} 2860 210 0 0 {name=lhpd4 lab=cb34,cb24,cb14}
C {lab_pin.sym} 2820 180 0 0 {name=lhpg4 lab=band4}
C {lab_pin.sym} 2860 180 0 1 {name=lhpb4 lab=vdd}
