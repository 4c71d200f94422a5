v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1960 0 0 {name=p3 lab=power_n}
C {ipin.sym} -400 -1940 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -1920 0 0 {name=p5 lab=enb}
C {opin.sym} -400 -1900 0 0 {name=p6 lab=node0}
C {opin.sym} -400 -1880 0 0 {name=p7 lab=node1}
C {opin.sym} -400 -1860 0 0 {name=p8 lab=node2}
C {opin.sym} -400 -1840 0 0 {name=p9 lab=node3}
C {opin.sym} -400 -1820 0 0 {name=p10 lab=node4}
C {opin.sym} -400 -1800 0 0 {name=p11 lab=node5}
C {opin.sym} -400 -1780 0 0 {name=p12 lab=node6}
C {opin.sym} -400 -1760 0 0 {name=p13 lab=node7}
C {opin.sym} -400 -1740 0 0 {name=p14 lab=node8}
C {opin.sym} -400 -1720 0 0 {name=p15 lab=node9}
C {opin.sym} -400 -1700 0 0 {name=p16 lab=node10}
C {opin.sym} -400 -1680 0 0 {name=p17 lab=node11}
C {opin.sym} -400 -1660 0 0 {name=p18 lab=node12}
C {opin.sym} -400 -1640 0 0 {name=p19 lab=node13}
C {opin.sym} -400 -1620 0 0 {name=p20 lab=node14}
C {opin.sym} -400 -1600 0 0 {name=p21 lab=node15}
C {opin.sym} -400 -1580 0 0 {name=p22 lab=node16}
C {opin.sym} -400 -1560 0 0 {name=p23 lab=node17}
C {opin.sym} -400 -1540 0 0 {name=p24 lab=node18}
C {opin.sym} -400 -1520 0 0 {name=p25 lab=node19}
C {opin.sym} -400 -1500 0 0 {name=p26 lab=node20}
C {opin.sym} -400 -1480 0 0 {name=p27 lab=node21}
C {opin.sym} -400 -1460 0 0 {name=p28 lab=node22}
C {opin.sym} -400 -1440 0 0 {name=p29 lab=node23}
C {opin.sym} -400 -1420 0 0 {name=p30 lab=tap0_n}
C {opin.sym} -400 -1400 0 0 {name=p31 lab=tap12_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Ma0p1 L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=node12}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=node20}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vline}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {main pull-up} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Ma0p2 L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=node12}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vline}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {enable, forces the rest state} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Ma0n1 L=0.15 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=node12}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=node20}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=a0s}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {2x, series stack} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Ma0n2 L=0.15 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=a0s}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {2x, series stack} 940 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=a0s}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
T {wire estimate} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mb0n1 L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=node0}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=node8}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {main pull-down} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mb0n2 L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=node0}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
T {enable, forces the rest state} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mb0p1 L=0.15 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=node0}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=node8}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=b0s}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {2x, series stack} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mb0p2 L=0.15 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=b0s}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vline}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vdd}
T {2x, series stack} 40 190 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 300 170 0 0 {name=l35 lab=b0s}
C {lab_pin.sym} 300 230 0 0 {name=l36 lab=vss}
T {wire estimate} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Ma1n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=node4}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=node12}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
T {sets td near 80 ps at tt} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Ma1p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=node4}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=node12}
C {lab_pin.sym} 920 170 0 0 {name=l43 lab=vline}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vdd}
T {sets td near 80 ps at tt} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Ma2n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=node20}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=node4}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
T {sets td near 80 ps at tt} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Ma2p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l49 lab=node20}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=node4}
C {lab_pin.sym} 1520 170 0 0 {name=l51 lab=vline}
C {lab_pin.sym} 1520 200 0 0 {name=l52 lab=vdd}
T {sets td near 80 ps at tt} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mb1n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=node16}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=node0}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
T {sets td near 80 ps at tt} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mb1p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l57 lab=node16}
C {lab_pin.sym} 2080 200 0 0 {name=l58 lab=node0}
C {lab_pin.sym} 2120 170 0 0 {name=l59 lab=vline}
C {lab_pin.sym} 2120 200 0 0 {name=l60 lab=vdd}
T {sets td near 80 ps at tt} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mb2n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l61 lab=node8}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=node16}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=vss}
T {sets td near 80 ps at tt} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mb2p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l65 lab=node8}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=node16}
C {lab_pin.sym} 320 370 0 0 {name=l67 lab=vline}
C {lab_pin.sym} 320 400 0 0 {name=l68 lab=vdd}
T {sets td near 80 ps at tt} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mx12n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=node0}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=node12}
C {lab_pin.sym} 620 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {quarter width, aligns rails} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Mx12p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l73 lab=node0}
C {lab_pin.sym} 880 400 0 0 {name=l74 lab=node12}
C {lab_pin.sym} 920 370 0 0 {name=l75 lab=vline}
C {lab_pin.sym} 920 400 0 0 {name=l76 lab=vdd}
T {quarter width, aligns rails} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mx0n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l77 lab=node12}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=node0}
C {lab_pin.sym} 1220 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l80 lab=vss}
T {quarter width, aligns rails} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mx0p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l81 lab=node12}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=node0}
C {lab_pin.sym} 1520 370 0 0 {name=l83 lab=vline}
C {lab_pin.sym} 1520 400 0 0 {name=l84 lab=vdd}
T {quarter width, aligns rails} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=Mx4n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l85 lab=node16}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=node4}
C {lab_pin.sym} 1820 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l88 lab=vss}
T {quarter width, aligns rails} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=Mx4p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l89 lab=node16}
C {lab_pin.sym} 2080 400 0 0 {name=l90 lab=node4}
C {lab_pin.sym} 2120 370 0 0 {name=l91 lab=vline}
C {lab_pin.sym} 2120 400 0 0 {name=l92 lab=vdd}
T {quarter width, aligns rails} 2140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mx16n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=node4}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=node16}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vss}
T {quarter width, aligns rails} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=Mx16p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l97 lab=node4}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=node16}
C {lab_pin.sym} 320 570 0 0 {name=l99 lab=vline}
C {lab_pin.sym} 320 600 0 0 {name=l100 lab=vdd}
T {quarter width, aligns rails} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mx20n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l101 lab=node8}
C {lab_pin.sym} 580 600 0 0 {name=l102 lab=node20}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=vss}
T {quarter width, aligns rails} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=Mx20p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l105 lab=node8}
C {lab_pin.sym} 880 600 0 0 {name=l106 lab=node20}
C {lab_pin.sym} 920 570 0 0 {name=l107 lab=vline}
C {lab_pin.sym} 920 600 0 0 {name=l108 lab=vdd}
T {quarter width, aligns rails} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mx8n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l109 lab=node20}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=node8}
C {lab_pin.sym} 1220 630 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l112 lab=vss}
T {quarter width, aligns rails} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=Mx8p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l113 lab=node20}
C {lab_pin.sym} 1480 600 0 0 {name=l114 lab=node8}
C {lab_pin.sym} 1520 570 0 0 {name=l115 lab=vline}
C {lab_pin.sym} 1520 600 0 0 {name=l116 lab=vdd}
T {quarter width, aligns rails} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R0 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=l117 lab=node0}
C {lab_pin.sym} 1800 630 0 0 {name=l118 lab=node1}
C {lab_pin.sym} 1780 600 0 0 {name=l119 lab=vss}
T {200 ohm, wide for matching} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=R1 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 0 {name=l120 lab=node1}
C {lab_pin.sym} 2100 630 0 0 {name=l121 lab=node2}
C {lab_pin.sym} 2080 600 0 0 {name=l122 lab=vss}
T {200 ohm, wide for matching} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R2 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l123 lab=node2}
C {lab_pin.sym} 0 830 0 0 {name=l124 lab=node3}
C {lab_pin.sym} -20 800 0 0 {name=l125 lab=vss}
T {200 ohm, wide for matching} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R3 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l126 lab=node3}
C {lab_pin.sym} 300 830 0 0 {name=l127 lab=node4}
C {lab_pin.sym} 280 800 0 0 {name=l128 lab=vss}
T {200 ohm, wide for matching} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R4 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l129 lab=node4}
C {lab_pin.sym} 600 830 0 0 {name=l130 lab=node5}
C {lab_pin.sym} 580 800 0 0 {name=l131 lab=vss}
T {200 ohm, wide for matching} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=R5 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 770 0 0 {name=l132 lab=node5}
C {lab_pin.sym} 900 830 0 0 {name=l133 lab=node6}
C {lab_pin.sym} 880 800 0 0 {name=l134 lab=vss}
T {200 ohm, wide for matching} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R6 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 770 0 0 {name=l135 lab=node6}
C {lab_pin.sym} 1200 830 0 0 {name=l136 lab=node7}
C {lab_pin.sym} 1180 800 0 0 {name=l137 lab=vss}
T {200 ohm, wide for matching} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 800 0 0 {name=R7 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 770 0 0 {name=l138 lab=node7}
C {lab_pin.sym} 1500 830 0 0 {name=l139 lab=node8}
C {lab_pin.sym} 1480 800 0 0 {name=l140 lab=vss}
T {200 ohm, wide for matching} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=R8 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 0 {name=l141 lab=node8}
C {lab_pin.sym} 1800 830 0 0 {name=l142 lab=node9}
C {lab_pin.sym} 1780 800 0 0 {name=l143 lab=vss}
T {200 ohm, wide for matching} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 800 0 0 {name=R9 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 770 0 0 {name=l144 lab=node9}
C {lab_pin.sym} 2100 830 0 0 {name=l145 lab=node10}
C {lab_pin.sym} 2080 800 0 0 {name=l146 lab=vss}
T {200 ohm, wide for matching} 2140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R10 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l147 lab=node10}
C {lab_pin.sym} 0 1030 0 0 {name=l148 lab=node11}
C {lab_pin.sym} -20 1000 0 0 {name=l149 lab=vss}
T {200 ohm, wide for matching} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=R11 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 0 0 {name=l150 lab=node11}
C {lab_pin.sym} 300 1030 0 0 {name=l151 lab=node12}
C {lab_pin.sym} 280 1000 0 0 {name=l152 lab=vss}
T {200 ohm, wide for matching} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R12 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 0 {name=l153 lab=node12}
C {lab_pin.sym} 600 1030 0 0 {name=l154 lab=node13}
C {lab_pin.sym} 580 1000 0 0 {name=l155 lab=vss}
T {200 ohm, wide for matching} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=R13 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 0 0 {name=l156 lab=node13}
C {lab_pin.sym} 900 1030 0 0 {name=l157 lab=node14}
C {lab_pin.sym} 880 1000 0 0 {name=l158 lab=vss}
T {200 ohm, wide for matching} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R14 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l159 lab=node14}
C {lab_pin.sym} 1200 1030 0 0 {name=l160 lab=node15}
C {lab_pin.sym} 1180 1000 0 0 {name=l161 lab=vss}
T {200 ohm, wide for matching} 1240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=R15 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 0 0 {name=l162 lab=node15}
C {lab_pin.sym} 1500 1030 0 0 {name=l163 lab=node16}
C {lab_pin.sym} 1480 1000 0 0 {name=l164 lab=vss}
T {200 ohm, wide for matching} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=R16 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 0 0 {name=l165 lab=node16}
C {lab_pin.sym} 1800 1030 0 0 {name=l166 lab=node17}
C {lab_pin.sym} 1780 1000 0 0 {name=l167 lab=vss}
T {200 ohm, wide for matching} 1840 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1000 0 0 {name=R17 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 970 0 0 {name=l168 lab=node17}
C {lab_pin.sym} 2100 1030 0 0 {name=l169 lab=node18}
C {lab_pin.sym} 2080 1000 0 0 {name=l170 lab=vss}
T {200 ohm, wide for matching} 2140 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R18 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l171 lab=node18}
C {lab_pin.sym} 0 1230 0 0 {name=l172 lab=node19}
C {lab_pin.sym} -20 1200 0 0 {name=l173 lab=vss}
T {200 ohm, wide for matching} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=R19 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l174 lab=node19}
C {lab_pin.sym} 300 1230 0 0 {name=l175 lab=node20}
C {lab_pin.sym} 280 1200 0 0 {name=l176 lab=vss}
T {200 ohm, wide for matching} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R20 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l177 lab=node20}
C {lab_pin.sym} 600 1230 0 0 {name=l178 lab=node21}
C {lab_pin.sym} 580 1200 0 0 {name=l179 lab=vss}
T {200 ohm, wide for matching} 640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=R21 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 0 {name=l180 lab=node21}
C {lab_pin.sym} 900 1230 0 0 {name=l181 lab=node22}
C {lab_pin.sym} 880 1200 0 0 {name=l182 lab=vss}
T {200 ohm, wide for matching} 940 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R22 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l183 lab=node22}
C {lab_pin.sym} 1200 1230 0 0 {name=l184 lab=node23}
C {lab_pin.sym} 1180 1200 0 0 {name=l185 lab=vss}
T {200 ohm, wide for matching} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=R23 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l186 lab=node23}
C {lab_pin.sym} 1500 1230 0 0 {name=l187 lab=node0}
C {lab_pin.sym} 1480 1200 0 0 {name=l188 lab=vss}
T {200 ohm, wide for matching} 1540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=Cp0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l189 lab=node0}
C {lab_pin.sym} 1800 1230 0 0 {name=l190 lab=vss}
T {sets td, ring alone is too fast} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1200 0 0 {name=Cp4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l191 lab=node4}
C {lab_pin.sym} 2100 1230 0 0 {name=l192 lab=vss}
T {sets td, ring alone is too fast} 2140 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=Cp8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l193 lab=node8}
C {lab_pin.sym} 0 1430 0 0 {name=l194 lab=vss}
T {sets td, ring alone is too fast} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=Cp12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l195 lab=node12}
C {lab_pin.sym} 300 1430 0 0 {name=l196 lab=vss}
T {sets td, ring alone is too fast} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1400 0 0 {name=Cp16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l197 lab=node16}
C {lab_pin.sym} 600 1430 0 0 {name=l198 lab=vss}
T {sets td, ring alone is too fast} 640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=Cp20 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l199 lab=node20}
C {lab_pin.sym} 900 1430 0 0 {name=l200 lab=vss}
T {sets td, ring alone is too fast} 940 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=Mh L=0.15 W=60 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l201 lab=vline}
C {lab_pin.sym} 1180 1400 0 0 {name=l202 lab=power_n}
C {lab_pin.sym} 1220 1370 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l204 lab=vdd}
T {wide, small drop at full current} 1240 1390 0 0 0.2 0.2 {}
C {capa.sym} 1500 1400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1500 1370 0 0 {name=l205 lab=vline}
C {lab_pin.sym} 1500 1430 0 0 {name=l206 lab=vss}
T {wire estimate} 1540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=Mt0n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l207 lab=tap0_n}
C {lab_pin.sym} 1780 1400 0 0 {name=l208 lab=node0}
C {lab_pin.sym} 1820 1430 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l210 lab=vss}
T {small tap, light load} 1840 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=Mt0p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l211 lab=tap0_n}
C {lab_pin.sym} 2080 1400 0 0 {name=l212 lab=node0}
C {lab_pin.sym} 2120 1370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2120 1400 0 0 {name=l214 lab=vdd}
T {small tap, light load} 2140 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1600 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 0 1570 0 0 {name=l215 lab=tap0_n}
C {lab_pin.sym} 0 1630 0 0 {name=l216 lab=vss}
T {wire estimate} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=Mt4n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l217 lab=dummy4}
C {lab_pin.sym} 280 1600 0 0 {name=l218 lab=node4}
C {lab_pin.sym} 320 1630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l220 lab=vss}
T {small tap, light load} 340 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=Mt4p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l221 lab=dummy4}
C {lab_pin.sym} 580 1600 0 0 {name=l222 lab=node4}
C {lab_pin.sym} 620 1570 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l224 lab=vdd}
T {small tap, light load} 640 1590 0 0 0.2 0.2 {}
C {capa.sym} 900 1600 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 900 1570 0 0 {name=l225 lab=dummy4}
C {lab_pin.sym} 900 1630 0 0 {name=l226 lab=vss}
T {wire estimate} 940 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=Mt8n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l227 lab=dummy8}
C {lab_pin.sym} 1180 1600 0 0 {name=l228 lab=node8}
C {lab_pin.sym} 1220 1630 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l230 lab=vss}
T {small tap, light load} 1240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=Mt8p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 0 {name=l231 lab=dummy8}
C {lab_pin.sym} 1480 1600 0 0 {name=l232 lab=node8}
C {lab_pin.sym} 1520 1570 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l234 lab=vdd}
T {small tap, light load} 1540 1590 0 0 0.2 0.2 {}
C {capa.sym} 1800 1600 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 1800 1570 0 0 {name=l235 lab=dummy8}
C {lab_pin.sym} 1800 1630 0 0 {name=l236 lab=vss}
T {wire estimate} 1840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=Mt12n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l237 lab=tap12_n}
C {lab_pin.sym} 2080 1600 0 0 {name=l238 lab=node12}
C {lab_pin.sym} 2120 1630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l240 lab=vss}
T {small tap, light load} 2140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mt12p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l241 lab=tap12_n}
C {lab_pin.sym} -20 1800 0 0 {name=l242 lab=node12}
C {lab_pin.sym} 20 1770 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l244 lab=vdd}
T {small tap, light load} 40 1790 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 300 1770 0 0 {name=l245 lab=tap12_n}
C {lab_pin.sym} 300 1830 0 0 {name=l246 lab=vss}
T {wire estimate} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Mt16n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l247 lab=dummy16}
C {lab_pin.sym} 580 1800 0 0 {name=l248 lab=node16}
C {lab_pin.sym} 620 1830 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l250 lab=vss}
T {small tap, light load} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=Mt16p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l251 lab=dummy16}
C {lab_pin.sym} 880 1800 0 0 {name=l252 lab=node16}
C {lab_pin.sym} 920 1770 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 920 1800 0 0 {name=l254 lab=vdd}
T {small tap, light load} 940 1790 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 1200 1770 0 0 {name=l255 lab=dummy16}
C {lab_pin.sym} 1200 1830 0 0 {name=l256 lab=vss}
T {wire estimate} 1240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=Mt20n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l257 lab=dummy20}
C {lab_pin.sym} 1480 1800 0 0 {name=l258 lab=node20}
C {lab_pin.sym} 1520 1830 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l260 lab=vss}
T {small tap, light load} 1540 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=Mt20p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l261 lab=dummy20}
C {lab_pin.sym} 1780 1800 0 0 {name=l262 lab=node20}
C {lab_pin.sym} 1820 1770 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l264 lab=vdd}
T {small tap, light load} 1840 1790 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 2100 1770 0 0 {name=l265 lab=dummy20}
C {lab_pin.sym} 2100 1830 0 0 {name=l266 lab=vss}
T {wire estimate} 2140 1790 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 0 1970 0 0 {name=l267 lab=node0}
C {lab_pin.sym} 0 2030 0 0 {name=l268 lab=vss}
T {wire estimate} 40 1990 0 0 0.2 0.2 {}
C {capa.sym} 300 2000 0 0 {name=Cw11 m=1 value=1.5f}
C {lab_pin.sym} 300 1970 0 0 {name=l269 lab=node1}
C {lab_pin.sym} 300 2030 0 0 {name=l270 lab=vss}
T {wire estimate} 340 1990 0 0 0.2 0.2 {}
C {capa.sym} 600 2000 0 0 {name=Cw12 m=1 value=1.5f}
C {lab_pin.sym} 600 1970 0 0 {name=l271 lab=node2}
C {lab_pin.sym} 600 2030 0 0 {name=l272 lab=vss}
T {wire estimate} 640 1990 0 0 0.2 0.2 {}
C {capa.sym} 900 2000 0 0 {name=Cw13 m=1 value=1.5f}
C {lab_pin.sym} 900 1970 0 0 {name=l273 lab=node3}
C {lab_pin.sym} 900 2030 0 0 {name=l274 lab=vss}
T {wire estimate} 940 1990 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 1200 1970 0 0 {name=l275 lab=node4}
C {lab_pin.sym} 1200 2030 0 0 {name=l276 lab=vss}
T {wire estimate} 1240 1990 0 0 0.2 0.2 {}
C {capa.sym} 1500 2000 0 0 {name=Cw15 m=1 value=1.5f}
C {lab_pin.sym} 1500 1970 0 0 {name=l277 lab=node5}
C {lab_pin.sym} 1500 2030 0 0 {name=l278 lab=vss}
T {wire estimate} 1540 1990 0 0 0.2 0.2 {}
C {capa.sym} 1800 2000 0 0 {name=Cw16 m=1 value=1.5f}
C {lab_pin.sym} 1800 1970 0 0 {name=l279 lab=node6}
C {lab_pin.sym} 1800 2030 0 0 {name=l280 lab=vss}
T {wire estimate} 1840 1990 0 0 0.2 0.2 {}
C {capa.sym} 2100 2000 0 0 {name=Cw17 m=1 value=1.5f}
C {lab_pin.sym} 2100 1970 0 0 {name=l281 lab=node7}
C {lab_pin.sym} 2100 2030 0 0 {name=l282 lab=vss}
T {wire estimate} 2140 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 2200 0 0 {name=Cw18 m=1 value=2f}
C {lab_pin.sym} 0 2170 0 0 {name=l283 lab=node8}
C {lab_pin.sym} 0 2230 0 0 {name=l284 lab=vss}
T {wire estimate} 40 2190 0 0 0.2 0.2 {}
C {capa.sym} 300 2200 0 0 {name=Cw19 m=1 value=1.5f}
C {lab_pin.sym} 300 2170 0 0 {name=l285 lab=node9}
C {lab_pin.sym} 300 2230 0 0 {name=l286 lab=vss}
T {wire estimate} 340 2190 0 0 0.2 0.2 {}
C {capa.sym} 600 2200 0 0 {name=Cw20 m=1 value=1.5f}
C {lab_pin.sym} 600 2170 0 0 {name=l287 lab=node10}
C {lab_pin.sym} 600 2230 0 0 {name=l288 lab=vss}
T {wire estimate} 640 2190 0 0 0.2 0.2 {}
C {capa.sym} 900 2200 0 0 {name=Cw21 m=1 value=1.5f}
C {lab_pin.sym} 900 2170 0 0 {name=l289 lab=node11}
C {lab_pin.sym} 900 2230 0 0 {name=l290 lab=vss}
T {wire estimate} 940 2190 0 0 0.2 0.2 {}
C {capa.sym} 1200 2200 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 1200 2170 0 0 {name=l291 lab=node12}
C {lab_pin.sym} 1200 2230 0 0 {name=l292 lab=vss}
T {wire estimate} 1240 2190 0 0 0.2 0.2 {}
C {capa.sym} 1500 2200 0 0 {name=Cw23 m=1 value=1.5f}
C {lab_pin.sym} 1500 2170 0 0 {name=l293 lab=node13}
C {lab_pin.sym} 1500 2230 0 0 {name=l294 lab=vss}
T {wire estimate} 1540 2190 0 0 0.2 0.2 {}
C {capa.sym} 1800 2200 0 0 {name=Cw24 m=1 value=1.5f}
C {lab_pin.sym} 1800 2170 0 0 {name=l295 lab=node14}
C {lab_pin.sym} 1800 2230 0 0 {name=l296 lab=vss}
T {wire estimate} 1840 2190 0 0 0.2 0.2 {}
C {capa.sym} 2100 2200 0 0 {name=Cw25 m=1 value=1.5f}
C {lab_pin.sym} 2100 2170 0 0 {name=l297 lab=node15}
C {lab_pin.sym} 2100 2230 0 0 {name=l298 lab=vss}
T {wire estimate} 2140 2190 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw26 m=1 value=2f}
C {lab_pin.sym} 0 2370 0 0 {name=l299 lab=node16}
C {lab_pin.sym} 0 2430 0 0 {name=l300 lab=vss}
T {wire estimate} 40 2390 0 0 0.2 0.2 {}
C {capa.sym} 300 2400 0 0 {name=Cw27 m=1 value=1.5f}
C {lab_pin.sym} 300 2370 0 0 {name=l301 lab=node17}
C {lab_pin.sym} 300 2430 0 0 {name=l302 lab=vss}
T {wire estimate} 340 2390 0 0 0.2 0.2 {}
C {capa.sym} 600 2400 0 0 {name=Cw28 m=1 value=1.5f}
C {lab_pin.sym} 600 2370 0 0 {name=l303 lab=node18}
C {lab_pin.sym} 600 2430 0 0 {name=l304 lab=vss}
T {wire estimate} 640 2390 0 0 0.2 0.2 {}
C {capa.sym} 900 2400 0 0 {name=Cw29 m=1 value=1.5f}
C {lab_pin.sym} 900 2370 0 0 {name=l305 lab=node19}
C {lab_pin.sym} 900 2430 0 0 {name=l306 lab=vss}
T {wire estimate} 940 2390 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=Cw30 m=1 value=2f}
C {lab_pin.sym} 1200 2370 0 0 {name=l307 lab=node20}
C {lab_pin.sym} 1200 2430 0 0 {name=l308 lab=vss}
T {wire estimate} 1240 2390 0 0 0.2 0.2 {}
C {capa.sym} 1500 2400 0 0 {name=Cw31 m=1 value=1.5f}
C {lab_pin.sym} 1500 2370 0 0 {name=l309 lab=node21}
C {lab_pin.sym} 1500 2430 0 0 {name=l310 lab=vss}
T {wire estimate} 1540 2390 0 0 0.2 0.2 {}
C {capa.sym} 1800 2400 0 0 {name=Cw32 m=1 value=1.5f}
C {lab_pin.sym} 1800 2370 0 0 {name=l311 lab=node22}
C {lab_pin.sym} 1800 2430 0 0 {name=l312 lab=vss}
T {wire estimate} 1840 2390 0 0 0.2 0.2 {}
C {capa.sym} 2100 2400 0 0 {name=Cw33 m=1 value=1.5f}
C {lab_pin.sym} 2100 2370 0 0 {name=l313 lab=node23}
C {lab_pin.sym} 2100 2430 0 0 {name=l314 lab=vss}
T {wire estimate} 2140 2390 0 0 0.2 0.2 {}
