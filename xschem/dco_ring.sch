v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=band4}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=band0}
C {opin.sym} -400 -180 0 0 {name=p11 lab=osc}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS1 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tp1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2x min length, flicker, sets current} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=osc}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=tp1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {min length, top band speed} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=osc}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tn1}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {min length, top band speed} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNS1 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=tn1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {2x min length, flicker, sets current} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C10 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=cb10}
T {band unit, 3.6 fF x1} 1080 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MB10 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=cb10}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=band0}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
T {min length, ron x1} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C11 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1560 30 0 0 {name=l24 lab=cb11}
T {band unit, 3.6 fF x2} 1600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MB11 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l25 lab=cb11}
C {lab_pin.sym} 1800 0 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 1840 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l28 lab=vss}
T {min length, ron x2} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C12 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=cb12}
T {band unit, 3.6 fF x4} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MB12 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=cb12}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=band2}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=vss}
T {min length, ron x4} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=C13 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 520 230 0 0 {name=l36 lab=cb13}
T {band unit, 3.6 fF x8} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MB13 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=cb13}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=band3}
C {lab_pin.sym} 800 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l40 lab=vss}
T {min length, ron x8} 820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=C14 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 1040 230 0 0 {name=l42 lab=cb14}
T {band unit, 3.6 fF x16} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MB14 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=cb14}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=band4}
C {lab_pin.sym} 1320 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vss}
T {min length, ron x16} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPS2 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l47 lab=tp2}
C {lab_pin.sym} 1540 200 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 1580 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=vdd}
T {2x min length, flicker, sets current} 1600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 200 0 0 {name=MP2 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 1800 200 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 1840 170 0 0 {name=l53 lab=tp2}
C {lab_pin.sym} 1840 200 0 0 {name=l54 lab=vdd}
T {min length, top band speed} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l55 lab=n2}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=n1}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=tn2}
C {lab_pin.sym} 20 400 0 0 {name=l58 lab=vss}
T {min length, top band speed} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MNS2 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l59 lab=tn2}
C {lab_pin.sym} 240 400 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 280 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l62 lab=vss}
T {2x min length, flicker, sets current} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=C20 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l63 lab=n2}
C {lab_pin.sym} 520 430 0 0 {name=l64 lab=cb20}
T {band unit, 3.6 fF x1} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MB20 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l65 lab=cb20}
C {lab_pin.sym} 760 400 0 0 {name=l66 lab=band0}
C {lab_pin.sym} 800 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l68 lab=vss}
T {min length, ron x1} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=C21 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 1040 430 0 0 {name=l70 lab=cb21}
T {band unit, 3.6 fF x2} 1080 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MB21 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l71 lab=cb21}
C {lab_pin.sym} 1280 400 0 0 {name=l72 lab=band1}
C {lab_pin.sym} 1320 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l74 lab=vss}
T {min length, ron x2} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=C22 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l75 lab=n2}
C {lab_pin.sym} 1560 430 0 0 {name=l76 lab=cb22}
T {band unit, 3.6 fF x4} 1600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MB22 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l77 lab=cb22}
C {lab_pin.sym} 1800 400 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 1840 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l80 lab=vss}
T {min length, ron x4} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C23 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=cb23}
T {band unit, 3.6 fF x8} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MB23 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l83 lab=cb23}
C {lab_pin.sym} 240 600 0 0 {name=l84 lab=band3}
C {lab_pin.sym} 280 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=vss}
T {min length, ron x8} 300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=C24 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l87 lab=n2}
C {lab_pin.sym} 520 630 0 0 {name=l88 lab=cb24}
T {band unit, 3.6 fF x16} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MB24 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l89 lab=cb24}
C {lab_pin.sym} 760 600 0 0 {name=l90 lab=band4}
C {lab_pin.sym} 800 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l92 lab=vss}
T {min length, ron x16} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MPS3 L=0.3 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l93 lab=tp3}
C {lab_pin.sym} 1020 600 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 1060 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l96 lab=vdd}
T {2x min length, flicker, sets current} 1080 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP3 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l97 lab=osc}
C {lab_pin.sym} 1280 600 0 0 {name=l98 lab=n2}
C {lab_pin.sym} 1320 570 0 0 {name=l99 lab=tp3}
C {lab_pin.sym} 1320 600 0 0 {name=l100 lab=vdd}
T {min length, top band speed} 1340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MN3 L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l101 lab=osc}
C {lab_pin.sym} 1540 600 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 1580 630 0 0 {name=l103 lab=tn3}
C {lab_pin.sym} 1580 600 0 0 {name=l104 lab=vss}
T {min length, top band speed} 1600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=MNS3 L=0.3 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 0 {name=l105 lab=tn3}
C {lab_pin.sym} 1800 600 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1840 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l108 lab=vss}
T {2x min length, flicker, sets current} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C30 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l109 lab=osc}
C {lab_pin.sym} 0 830 0 0 {name=l110 lab=cb30}
T {band unit, 3.6 fF x1} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MB30 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l111 lab=cb30}
C {lab_pin.sym} 240 800 0 0 {name=l112 lab=band0}
C {lab_pin.sym} 280 830 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l114 lab=vss}
T {min length, ron x1} 300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=C31 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l115 lab=osc}
C {lab_pin.sym} 520 830 0 0 {name=l116 lab=cb31}
T {band unit, 3.6 fF x2} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MB31 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l117 lab=cb31}
C {lab_pin.sym} 760 800 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 800 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l120 lab=vss}
T {min length, ron x2} 820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 800 0 0 {name=C32 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l121 lab=osc}
C {lab_pin.sym} 1040 830 0 0 {name=l122 lab=cb32}
T {band unit, 3.6 fF x4} 1080 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MB32 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l123 lab=cb32}
C {lab_pin.sym} 1280 800 0 0 {name=l124 lab=band2}
C {lab_pin.sym} 1320 830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l126 lab=vss}
T {min length, ron x4} 1340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 800 0 0 {name=C33 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l127 lab=osc}
C {lab_pin.sym} 1560 830 0 0 {name=l128 lab=cb33}
T {band unit, 3.6 fF x8} 1600 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MB33 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l129 lab=cb33}
C {lab_pin.sym} 1800 800 0 0 {name=l130 lab=band3}
C {lab_pin.sym} 1840 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l132 lab=vss}
T {min length, ron x8} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C34 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l133 lab=osc}
C {lab_pin.sym} 0 1030 0 0 {name=l134 lab=cb34}
T {band unit, 3.6 fF x16} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MB34 L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l135 lab=cb34}
C {lab_pin.sym} 240 1000 0 0 {name=l136 lab=band4}
C {lab_pin.sym} 280 1030 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l138 lab=vss}
T {min length, ron x16} 300 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l139 lab=osc}
C {lab_pin.sym} 500 1000 0 0 {name=l140 lab=en}
C {lab_pin.sym} 540 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l142 lab=vdd}
T {min size, holds osc high when off} 560 990 0 0 0.2 0.2 {}
C {capa.sym} 780 1000 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 780 970 0 0 {name=l143 lab=n1}
C {lab_pin.sym} 780 1030 0 0 {name=l144 lab=vss}
T {wire estimate} 820 990 0 0 0.2 0.2 {}
C {capa.sym} 1040 1000 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1040 970 0 0 {name=l145 lab=n2}
C {lab_pin.sym} 1040 1030 0 0 {name=l146 lab=vss}
T {wire estimate} 1080 990 0 0 0.2 0.2 {}
C {capa.sym} 1300 1000 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1300 970 0 0 {name=l147 lab=osc}
C {lab_pin.sym} 1300 1030 0 0 {name=l148 lab=vss}
T {wire estimate} 1340 990 0 0 0.2 0.2 {}
C {capa.sym} 1560 1000 0 0 {name=Cw4 m=1 value=0.5f}
C {lab_pin.sym} 1560 970 0 0 {name=l149 lab=tp1}
C {lab_pin.sym} 1560 1030 0 0 {name=l150 lab=vss}
T {wire estimate} 1600 990 0 0 0.2 0.2 {}
C {capa.sym} 1820 1000 0 0 {name=Cw5 m=1 value=0.5f}
C {lab_pin.sym} 1820 970 0 0 {name=l151 lab=tp2}
C {lab_pin.sym} 1820 1030 0 0 {name=l152 lab=vss}
T {wire estimate} 1860 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw6 m=1 value=0.5f}
C {lab_pin.sym} 0 1170 0 0 {name=l153 lab=tp3}
C {lab_pin.sym} 0 1230 0 0 {name=l154 lab=vss}
T {wire estimate} 40 1190 0 0 0.2 0.2 {}
C {capa.sym} 260 1200 0 0 {name=Cw7 m=1 value=0.5f}
C {lab_pin.sym} 260 1170 0 0 {name=l155 lab=tn1}
C {lab_pin.sym} 260 1230 0 0 {name=l156 lab=vss}
T {wire estimate} 300 1190 0 0 0.2 0.2 {}
C {capa.sym} 520 1200 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 520 1170 0 0 {name=l157 lab=tn2}
C {lab_pin.sym} 520 1230 0 0 {name=l158 lab=vss}
T {wire estimate} 560 1190 0 0 0.2 0.2 {}
C {capa.sym} 780 1200 0 0 {name=Cw9 m=1 value=0.5f}
C {lab_pin.sym} 780 1170 0 0 {name=l159 lab=tn3}
C {lab_pin.sym} 780 1230 0 0 {name=l160 lab=vss}
T {wire estimate} 820 1190 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=Cw10 m=1 value=0.5f}
C {lab_pin.sym} 1040 1170 0 0 {name=l161 lab=cb10}
C {lab_pin.sym} 1040 1230 0 0 {name=l162 lab=vss}
T {wire estimate} 1080 1190 0 0 0.2 0.2 {}
C {capa.sym} 1300 1200 0 0 {name=Cw11 m=1 value=0.5f}
C {lab_pin.sym} 1300 1170 0 0 {name=l163 lab=cb11}
C {lab_pin.sym} 1300 1230 0 0 {name=l164 lab=vss}
T {wire estimate} 1340 1190 0 0 0.2 0.2 {}
C {capa.sym} 1560 1200 0 0 {name=Cw12 m=1 value=0.5f}
C {lab_pin.sym} 1560 1170 0 0 {name=l165 lab=cb12}
C {lab_pin.sym} 1560 1230 0 0 {name=l166 lab=vss}
T {wire estimate} 1600 1190 0 0 0.2 0.2 {}
C {capa.sym} 1820 1200 0 0 {name=Cw13 m=1 value=0.5f}
C {lab_pin.sym} 1820 1170 0 0 {name=l167 lab=cb13}
C {lab_pin.sym} 1820 1230 0 0 {name=l168 lab=vss}
T {wire estimate} 1860 1190 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw14 m=1 value=0.5f}
C {lab_pin.sym} 0 1370 0 0 {name=l169 lab=cb14}
C {lab_pin.sym} 0 1430 0 0 {name=l170 lab=vss}
T {wire estimate} 40 1390 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=Cw15 m=1 value=0.5f}
C {lab_pin.sym} 260 1370 0 0 {name=l171 lab=cb20}
C {lab_pin.sym} 260 1430 0 0 {name=l172 lab=vss}
T {wire estimate} 300 1390 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=Cw16 m=1 value=0.5f}
C {lab_pin.sym} 520 1370 0 0 {name=l173 lab=cb21}
C {lab_pin.sym} 520 1430 0 0 {name=l174 lab=vss}
T {wire estimate} 560 1390 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=Cw17 m=1 value=0.5f}
C {lab_pin.sym} 780 1370 0 0 {name=l175 lab=cb22}
C {lab_pin.sym} 780 1430 0 0 {name=l176 lab=vss}
T {wire estimate} 820 1390 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=Cw18 m=1 value=0.5f}
C {lab_pin.sym} 1040 1370 0 0 {name=l177 lab=cb23}
C {lab_pin.sym} 1040 1430 0 0 {name=l178 lab=vss}
T {wire estimate} 1080 1390 0 0 0.2 0.2 {}
C {capa.sym} 1300 1400 0 0 {name=Cw19 m=1 value=0.5f}
C {lab_pin.sym} 1300 1370 0 0 {name=l179 lab=cb24}
C {lab_pin.sym} 1300 1430 0 0 {name=l180 lab=vss}
T {wire estimate} 1340 1390 0 0 0.2 0.2 {}
C {capa.sym} 1560 1400 0 0 {name=Cw20 m=1 value=0.5f}
C {lab_pin.sym} 1560 1370 0 0 {name=l181 lab=cb30}
C {lab_pin.sym} 1560 1430 0 0 {name=l182 lab=vss}
T {wire estimate} 1600 1390 0 0 0.2 0.2 {}
C {capa.sym} 1820 1400 0 0 {name=Cw21 m=1 value=0.5f}
C {lab_pin.sym} 1820 1370 0 0 {name=l183 lab=cb31}
C {lab_pin.sym} 1820 1430 0 0 {name=l184 lab=vss}
T {wire estimate} 1860 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=Cw22 m=1 value=0.5f}
C {lab_pin.sym} 0 1570 0 0 {name=l185 lab=cb32}
C {lab_pin.sym} 0 1630 0 0 {name=l186 lab=vss}
T {wire estimate} 40 1590 0 0 0.2 0.2 {}
C {capa.sym} 260 1600 0 0 {name=Cw23 m=1 value=0.5f}
C {lab_pin.sym} 260 1570 0 0 {name=l187 lab=cb33}
C {lab_pin.sym} 260 1630 0 0 {name=l188 lab=vss}
T {wire estimate} 300 1590 0 0 0.2 0.2 {}
C {capa.sym} 520 1600 0 0 {name=Cw24 m=1 value=0.5f}
C {lab_pin.sym} 520 1570 0 0 {name=l189 lab=cb34}
C {lab_pin.sym} 520 1630 0 0 {name=l190 lab=vss}
T {wire estimate} 560 1590 0 0 0.2 0.2 {}
