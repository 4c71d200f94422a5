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
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Ma0p1 L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=node12}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=node20}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=vline}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {main pull-up} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Ma0p2 L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l5 lab=node12}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 170 0 0 {name=l7 lab=vline}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vdd}
T {enable, forces the rest state} 330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Ma0n1 L=0.15 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=node12}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=node20}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=a0s}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vss}
T {2x, series stack} 630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Ma0n2 L=0.15 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=a0s}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=vss}
T {2x, series stack} 930 130 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 1200 170 0 0 {name=l17 lab=a0s}
C {lab_pin.sym} 1200 230 0 0 {name=l18 lab=vss}
T {wire estimate} 1230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mb0n1 L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l19 lab=node0}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=node8}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l22 lab=vss}
T {main pull-down} 1530 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mb0n2 L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l23 lab=node0}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 1820 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l26 lab=vss}
T {enable, forces the rest state} 1830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mb0p1 L=0.15 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l27 lab=node0}
C {lab_pin.sym} 2080 200 0 0 {name=l28 lab=node8}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=b0s}
C {lab_pin.sym} 2120 200 0 0 {name=l30 lab=vdd}
T {2x, series stack} 2130 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=Mb0p2 L=0.15 W=56 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l31 lab=b0s}
C {lab_pin.sym} -20 460 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=vline}
C {lab_pin.sym} 20 460 0 0 {name=l34 lab=vdd}
T {2x, series stack} 30 390 0 0 0.2 0.2 {}
C {capa.sym} 300 460 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 300 430 0 0 {name=l35 lab=b0s}
C {lab_pin.sym} 300 490 0 0 {name=l36 lab=vss}
T {wire estimate} 330 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 460 0 0 {name=Ma1n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l37 lab=node4}
C {lab_pin.sym} 580 460 0 0 {name=l38 lab=node12}
C {lab_pin.sym} 620 490 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 460 0 0 {name=l40 lab=vss}
T {sets td near 80 ps at tt} 630 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=Ma1p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l41 lab=node4}
C {lab_pin.sym} 880 460 0 0 {name=l42 lab=node12}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=vline}
C {lab_pin.sym} 920 460 0 0 {name=l44 lab=vdd}
T {sets td near 80 ps at tt} 930 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=Ma2n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l45 lab=node20}
C {lab_pin.sym} 1180 460 0 0 {name=l46 lab=node4}
C {lab_pin.sym} 1220 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 460 0 0 {name=l48 lab=vss}
T {sets td near 80 ps at tt} 1230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 460 0 0 {name=Ma2p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l49 lab=node20}
C {lab_pin.sym} 1480 460 0 0 {name=l50 lab=node4}
C {lab_pin.sym} 1520 430 0 0 {name=l51 lab=vline}
C {lab_pin.sym} 1520 460 0 0 {name=l52 lab=vdd}
T {sets td near 80 ps at tt} 1530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=Mb1n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l53 lab=node16}
C {lab_pin.sym} 1780 460 0 0 {name=l54 lab=node0}
C {lab_pin.sym} 1820 490 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 460 0 0 {name=l56 lab=vss}
T {sets td near 80 ps at tt} 1830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 460 0 0 {name=Mb1p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l57 lab=node16}
C {lab_pin.sym} 2080 460 0 0 {name=l58 lab=node0}
C {lab_pin.sym} 2120 430 0 0 {name=l59 lab=vline}
C {lab_pin.sym} 2120 460 0 0 {name=l60 lab=vdd}
T {sets td near 80 ps at tt} 2130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mb2n L=0.15 W=8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l61 lab=node8}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=node16}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l64 lab=vss}
T {sets td near 80 ps at tt} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=Mb2p L=0.15 W=28 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l65 lab=node8}
C {lab_pin.sym} 280 720 0 0 {name=l66 lab=node16}
C {lab_pin.sym} 320 690 0 0 {name=l67 lab=vline}
C {lab_pin.sym} 320 720 0 0 {name=l68 lab=vdd}
T {sets td near 80 ps at tt} 330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 720 0 0 {name=Mx12n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l69 lab=node0}
C {lab_pin.sym} 580 720 0 0 {name=l70 lab=node12}
C {lab_pin.sym} 620 750 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l72 lab=vss}
T {quarter width, aligns rails} 630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=Mx12p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l73 lab=node0}
C {lab_pin.sym} 880 720 0 0 {name=l74 lab=node12}
C {lab_pin.sym} 920 690 0 0 {name=l75 lab=vline}
C {lab_pin.sym} 920 720 0 0 {name=l76 lab=vdd}
T {quarter width, aligns rails} 930 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=Mx0n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l77 lab=node12}
C {lab_pin.sym} 1180 720 0 0 {name=l78 lab=node0}
C {lab_pin.sym} 1220 750 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l80 lab=vss}
T {quarter width, aligns rails} 1230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=Mx0p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l81 lab=node12}
C {lab_pin.sym} 1480 720 0 0 {name=l82 lab=node0}
C {lab_pin.sym} 1520 690 0 0 {name=l83 lab=vline}
C {lab_pin.sym} 1520 720 0 0 {name=l84 lab=vdd}
T {quarter width, aligns rails} 1530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=Mx4n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l85 lab=node16}
C {lab_pin.sym} 1780 720 0 0 {name=l86 lab=node4}
C {lab_pin.sym} 1820 750 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1820 720 0 0 {name=l88 lab=vss}
T {quarter width, aligns rails} 1830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=Mx4p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l89 lab=node16}
C {lab_pin.sym} 2080 720 0 0 {name=l90 lab=node4}
C {lab_pin.sym} 2120 690 0 0 {name=l91 lab=vline}
C {lab_pin.sym} 2120 720 0 0 {name=l92 lab=vdd}
T {quarter width, aligns rails} 2130 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=Mx16n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l93 lab=node4}
C {lab_pin.sym} -20 980 0 0 {name=l94 lab=node16}
C {lab_pin.sym} 20 1010 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l96 lab=vss}
T {quarter width, aligns rails} 30 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 980 0 0 {name=Mx16p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l97 lab=node4}
C {lab_pin.sym} 280 980 0 0 {name=l98 lab=node16}
C {lab_pin.sym} 320 950 0 0 {name=l99 lab=vline}
C {lab_pin.sym} 320 980 0 0 {name=l100 lab=vdd}
T {quarter width, aligns rails} 330 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 980 0 0 {name=Mx20n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l101 lab=node8}
C {lab_pin.sym} 580 980 0 0 {name=l102 lab=node20}
C {lab_pin.sym} 620 1010 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=l104 lab=vss}
T {quarter width, aligns rails} 630 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 980 0 0 {name=Mx20p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l105 lab=node8}
C {lab_pin.sym} 880 980 0 0 {name=l106 lab=node20}
C {lab_pin.sym} 920 950 0 0 {name=l107 lab=vline}
C {lab_pin.sym} 920 980 0 0 {name=l108 lab=vdd}
T {quarter width, aligns rails} 930 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=Mx8n L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 0 {name=l109 lab=node20}
C {lab_pin.sym} 1180 980 0 0 {name=l110 lab=node8}
C {lab_pin.sym} 1220 1010 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 980 0 0 {name=l112 lab=vss}
T {quarter width, aligns rails} 1230 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 980 0 0 {name=Mx8p L=0.15 W=7 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l113 lab=node20}
C {lab_pin.sym} 1480 980 0 0 {name=l114 lab=node8}
C {lab_pin.sym} 1520 950 0 0 {name=l115 lab=vline}
C {lab_pin.sym} 1520 980 0 0 {name=l116 lab=vdd}
T {quarter width, aligns rails} 1530 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 980 0 0 {name=R0 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 950 0 0 {name=l117 lab=node0}
C {lab_pin.sym} 1800 1010 0 0 {name=l118 lab=node1}
C {lab_pin.sym} 1780 980 0 0 {name=l119 lab=vss}
T {200 ohm, wide for matching} 1830 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 980 0 0 {name=R1 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 950 0 0 {name=l120 lab=node1}
C {lab_pin.sym} 2100 1010 0 0 {name=l121 lab=node2}
C {lab_pin.sym} 2080 980 0 0 {name=l122 lab=vss}
T {200 ohm, wide for matching} 2130 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1240 0 0 {name=R2 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1210 0 0 {name=l123 lab=node2}
C {lab_pin.sym} 0 1270 0 0 {name=l124 lab=node3}
C {lab_pin.sym} -20 1240 0 0 {name=l125 lab=vss}
T {200 ohm, wide for matching} 30 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1240 0 0 {name=R3 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1210 0 0 {name=l126 lab=node3}
C {lab_pin.sym} 300 1270 0 0 {name=l127 lab=node4}
C {lab_pin.sym} 280 1240 0 0 {name=l128 lab=vss}
T {200 ohm, wide for matching} 330 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1240 0 0 {name=R4 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1210 0 0 {name=l129 lab=node4}
C {lab_pin.sym} 600 1270 0 0 {name=l130 lab=node5}
C {lab_pin.sym} 580 1240 0 0 {name=l131 lab=vss}
T {200 ohm, wide for matching} 630 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1240 0 0 {name=R5 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1210 0 0 {name=l132 lab=node5}
C {lab_pin.sym} 900 1270 0 0 {name=l133 lab=node6}
C {lab_pin.sym} 880 1240 0 0 {name=l134 lab=vss}
T {200 ohm, wide for matching} 930 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1240 0 0 {name=R6 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1210 0 0 {name=l135 lab=node6}
C {lab_pin.sym} 1200 1270 0 0 {name=l136 lab=node7}
C {lab_pin.sym} 1180 1240 0 0 {name=l137 lab=vss}
T {200 ohm, wide for matching} 1230 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1240 0 0 {name=R7 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1210 0 0 {name=l138 lab=node7}
C {lab_pin.sym} 1500 1270 0 0 {name=l139 lab=node8}
C {lab_pin.sym} 1480 1240 0 0 {name=l140 lab=vss}
T {200 ohm, wide for matching} 1530 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1240 0 0 {name=R8 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1210 0 0 {name=l141 lab=node8}
C {lab_pin.sym} 1800 1270 0 0 {name=l142 lab=node9}
C {lab_pin.sym} 1780 1240 0 0 {name=l143 lab=vss}
T {200 ohm, wide for matching} 1830 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1240 0 0 {name=R9 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1210 0 0 {name=l144 lab=node9}
C {lab_pin.sym} 2100 1270 0 0 {name=l145 lab=node10}
C {lab_pin.sym} 2080 1240 0 0 {name=l146 lab=vss}
T {200 ohm, wide for matching} 2130 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R10 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l147 lab=node10}
C {lab_pin.sym} 0 1530 0 0 {name=l148 lab=node11}
C {lab_pin.sym} -20 1500 0 0 {name=l149 lab=vss}
T {200 ohm, wide for matching} 30 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R11 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l150 lab=node11}
C {lab_pin.sym} 300 1530 0 0 {name=l151 lab=node12}
C {lab_pin.sym} 280 1500 0 0 {name=l152 lab=vss}
T {200 ohm, wide for matching} 330 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R12 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l153 lab=node12}
C {lab_pin.sym} 600 1530 0 0 {name=l154 lab=node13}
C {lab_pin.sym} 580 1500 0 0 {name=l155 lab=vss}
T {200 ohm, wide for matching} 630 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R13 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 0 {name=l156 lab=node13}
C {lab_pin.sym} 900 1530 0 0 {name=l157 lab=node14}
C {lab_pin.sym} 880 1500 0 0 {name=l158 lab=vss}
T {200 ohm, wide for matching} 930 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R14 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l159 lab=node14}
C {lab_pin.sym} 1200 1530 0 0 {name=l160 lab=node15}
C {lab_pin.sym} 1180 1500 0 0 {name=l161 lab=vss}
T {200 ohm, wide for matching} 1230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1500 0 0 {name=R15 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l162 lab=node15}
C {lab_pin.sym} 1500 1530 0 0 {name=l163 lab=node16}
C {lab_pin.sym} 1480 1500 0 0 {name=l164 lab=vss}
T {200 ohm, wide for matching} 1530 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=R16 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1470 0 0 {name=l165 lab=node16}
C {lab_pin.sym} 1800 1530 0 0 {name=l166 lab=node17}
C {lab_pin.sym} 1780 1500 0 0 {name=l167 lab=vss}
T {200 ohm, wide for matching} 1830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=R17 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l168 lab=node17}
C {lab_pin.sym} 2100 1530 0 0 {name=l169 lab=node18}
C {lab_pin.sym} 2080 1500 0 0 {name=l170 lab=vss}
T {200 ohm, wide for matching} 2130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=R18 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 0 {name=l171 lab=node18}
C {lab_pin.sym} 0 1790 0 0 {name=l172 lab=node19}
C {lab_pin.sym} -20 1760 0 0 {name=l173 lab=vss}
T {200 ohm, wide for matching} 30 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1760 0 0 {name=R19 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1730 0 0 {name=l174 lab=node19}
C {lab_pin.sym} 300 1790 0 0 {name=l175 lab=node20}
C {lab_pin.sym} 280 1760 0 0 {name=l176 lab=vss}
T {200 ohm, wide for matching} 330 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1760 0 0 {name=R20 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1730 0 0 {name=l177 lab=node20}
C {lab_pin.sym} 600 1790 0 0 {name=l178 lab=node21}
C {lab_pin.sym} 580 1760 0 0 {name=l179 lab=vss}
T {200 ohm, wide for matching} 630 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1760 0 0 {name=R21 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1730 0 0 {name=l180 lab=node21}
C {lab_pin.sym} 900 1790 0 0 {name=l181 lab=node22}
C {lab_pin.sym} 880 1760 0 0 {name=l182 lab=vss}
T {200 ohm, wide for matching} 930 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1760 0 0 {name=R22 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1730 0 0 {name=l183 lab=node22}
C {lab_pin.sym} 1200 1790 0 0 {name=l184 lab=node23}
C {lab_pin.sym} 1180 1760 0 0 {name=l185 lab=vss}
T {200 ohm, wide for matching} 1230 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1760 0 0 {name=R23 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1730 0 0 {name=l186 lab=node23}
C {lab_pin.sym} 1500 1790 0 0 {name=l187 lab=node0}
C {lab_pin.sym} 1480 1760 0 0 {name=l188 lab=vss}
T {200 ohm, wide for matching} 1530 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1760 0 0 {name=Cp0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 0 {name=l189 lab=node0}
C {lab_pin.sym} 1800 1790 0 0 {name=l190 lab=vss}
T {sets td, ring alone is too fast} 1830 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1760 0 0 {name=Cp4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1730 0 0 {name=l191 lab=node4}
C {lab_pin.sym} 2100 1790 0 0 {name=l192 lab=vss}
T {sets td, ring alone is too fast} 2130 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2020 0 0 {name=Cp8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=l193 lab=node8}
C {lab_pin.sym} 0 2050 0 0 {name=l194 lab=vss}
T {sets td, ring alone is too fast} 30 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2020 0 0 {name=Cp12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1990 0 0 {name=l195 lab=node12}
C {lab_pin.sym} 300 2050 0 0 {name=l196 lab=vss}
T {sets td, ring alone is too fast} 330 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2020 0 0 {name=Cp16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1990 0 0 {name=l197 lab=node16}
C {lab_pin.sym} 600 2050 0 0 {name=l198 lab=vss}
T {sets td, ring alone is too fast} 630 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2020 0 0 {name=Cp20 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1990 0 0 {name=l199 lab=node20}
C {lab_pin.sym} 900 2050 0 0 {name=l200 lab=vss}
T {sets td, ring alone is too fast} 930 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2020 0 0 {name=Mh L=0.15 W=60 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l201 lab=vline}
C {lab_pin.sym} 1180 2020 0 0 {name=l202 lab=power_n}
C {lab_pin.sym} 1220 1990 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1220 2020 0 0 {name=l204 lab=vdd}
T {wide, small drop at full current} 1230 1950 0 0 0.2 0.2 {}
C {capa.sym} 1500 2020 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1500 1990 0 0 {name=l205 lab=vline}
C {lab_pin.sym} 1500 2050 0 0 {name=l206 lab=vss}
T {wire estimate} 1530 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2020 0 0 {name=Mt0n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1990 0 0 {name=l207 lab=tap0_n}
C {lab_pin.sym} 1780 2020 0 0 {name=l208 lab=node0}
C {lab_pin.sym} 1820 2050 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1820 2020 0 0 {name=l210 lab=vss}
T {small tap, light load} 1830 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2020 0 0 {name=Mt0p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l211 lab=tap0_n}
C {lab_pin.sym} 2080 2020 0 0 {name=l212 lab=node0}
C {lab_pin.sym} 2120 1990 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 2120 2020 0 0 {name=l214 lab=vdd}
T {small tap, light load} 2130 1950 0 0 0.2 0.2 {}
C {capa.sym} 0 2280 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 0 2250 0 0 {name=l215 lab=tap0_n}
C {lab_pin.sym} 0 2310 0 0 {name=l216 lab=vss}
T {wire estimate} 30 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2280 0 0 {name=Mt4n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l217 lab=dummy4}
C {lab_pin.sym} 280 2280 0 0 {name=l218 lab=node4}
C {lab_pin.sym} 320 2310 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 320 2280 0 0 {name=l220 lab=vss}
T {small tap, light load} 330 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2280 0 0 {name=Mt4p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2310 0 0 {name=l221 lab=dummy4}
C {lab_pin.sym} 580 2280 0 0 {name=l222 lab=node4}
C {lab_pin.sym} 620 2250 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 620 2280 0 0 {name=l224 lab=vdd}
T {small tap, light load} 630 2210 0 0 0.2 0.2 {}
C {capa.sym} 900 2280 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 900 2250 0 0 {name=l225 lab=dummy4}
C {lab_pin.sym} 900 2310 0 0 {name=l226 lab=vss}
T {wire estimate} 930 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2280 0 0 {name=Mt8n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2250 0 0 {name=l227 lab=dummy8}
C {lab_pin.sym} 1180 2280 0 0 {name=l228 lab=node8}
C {lab_pin.sym} 1220 2310 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1220 2280 0 0 {name=l230 lab=vss}
T {small tap, light load} 1230 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2280 0 0 {name=Mt8p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l231 lab=dummy8}
C {lab_pin.sym} 1480 2280 0 0 {name=l232 lab=node8}
C {lab_pin.sym} 1520 2250 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1520 2280 0 0 {name=l234 lab=vdd}
T {small tap, light load} 1530 2210 0 0 0.2 0.2 {}
C {capa.sym} 1800 2280 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 1800 2250 0 0 {name=l235 lab=dummy8}
C {lab_pin.sym} 1800 2310 0 0 {name=l236 lab=vss}
T {wire estimate} 1830 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2280 0 0 {name=Mt12n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2250 0 0 {name=l237 lab=tap12_n}
C {lab_pin.sym} 2080 2280 0 0 {name=l238 lab=node12}
C {lab_pin.sym} 2120 2310 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2120 2280 0 0 {name=l240 lab=vss}
T {small tap, light load} 2130 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2540 0 0 {name=Mt12p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l241 lab=tap12_n}
C {lab_pin.sym} -20 2540 0 0 {name=l242 lab=node12}
C {lab_pin.sym} 20 2510 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2540 0 0 {name=l244 lab=vdd}
T {small tap, light load} 30 2470 0 0 0.2 0.2 {}
C {capa.sym} 300 2540 0 0 {name=Cw7 m=1 value=1f}
C {lab_pin.sym} 300 2510 0 0 {name=l245 lab=tap12_n}
C {lab_pin.sym} 300 2570 0 0 {name=l246 lab=vss}
T {wire estimate} 330 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2540 0 0 {name=Mt16n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2510 0 0 {name=l247 lab=dummy16}
C {lab_pin.sym} 580 2540 0 0 {name=l248 lab=node16}
C {lab_pin.sym} 620 2570 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 620 2540 0 0 {name=l250 lab=vss}
T {small tap, light load} 630 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2540 0 0 {name=Mt16p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l251 lab=dummy16}
C {lab_pin.sym} 880 2540 0 0 {name=l252 lab=node16}
C {lab_pin.sym} 920 2510 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 920 2540 0 0 {name=l254 lab=vdd}
T {small tap, light load} 930 2470 0 0 0.2 0.2 {}
C {capa.sym} 1200 2540 0 0 {name=Cw8 m=1 value=1f}
C {lab_pin.sym} 1200 2510 0 0 {name=l255 lab=dummy16}
C {lab_pin.sym} 1200 2570 0 0 {name=l256 lab=vss}
T {wire estimate} 1230 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2540 0 0 {name=Mt20n L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2510 0 0 {name=l257 lab=dummy20}
C {lab_pin.sym} 1480 2540 0 0 {name=l258 lab=node20}
C {lab_pin.sym} 1520 2570 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1520 2540 0 0 {name=l260 lab=vss}
T {small tap, light load} 1530 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2540 0 0 {name=Mt20p L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l261 lab=dummy20}
C {lab_pin.sym} 1780 2540 0 0 {name=l262 lab=node20}
C {lab_pin.sym} 1820 2510 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1820 2540 0 0 {name=l264 lab=vdd}
T {small tap, light load} 1830 2470 0 0 0.2 0.2 {}
C {capa.sym} 2100 2540 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 2100 2510 0 0 {name=l265 lab=dummy20}
C {lab_pin.sym} 2100 2570 0 0 {name=l266 lab=vss}
T {wire estimate} 2130 2470 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 0 2770 0 0 {name=l267 lab=node0}
C {lab_pin.sym} 0 2830 0 0 {name=l268 lab=vss}
T {wire estimate} 30 2730 0 0 0.2 0.2 {}
C {capa.sym} 300 2800 0 0 {name=Cw11 m=1 value=1.5f}
C {lab_pin.sym} 300 2770 0 0 {name=l269 lab=node1}
C {lab_pin.sym} 300 2830 0 0 {name=l270 lab=vss}
T {wire estimate} 330 2730 0 0 0.2 0.2 {}
C {capa.sym} 600 2800 0 0 {name=Cw12 m=1 value=1.5f}
C {lab_pin.sym} 600 2770 0 0 {name=l271 lab=node2}
C {lab_pin.sym} 600 2830 0 0 {name=l272 lab=vss}
T {wire estimate} 630 2730 0 0 0.2 0.2 {}
C {capa.sym} 900 2800 0 0 {name=Cw13 m=1 value=1.5f}
C {lab_pin.sym} 900 2770 0 0 {name=l273 lab=node3}
C {lab_pin.sym} 900 2830 0 0 {name=l274 lab=vss}
T {wire estimate} 930 2730 0 0 0.2 0.2 {}
C {capa.sym} 1200 2800 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 1200 2770 0 0 {name=l275 lab=node4}
C {lab_pin.sym} 1200 2830 0 0 {name=l276 lab=vss}
T {wire estimate} 1230 2730 0 0 0.2 0.2 {}
C {capa.sym} 1500 2800 0 0 {name=Cw15 m=1 value=1.5f}
C {lab_pin.sym} 1500 2770 0 0 {name=l277 lab=node5}
C {lab_pin.sym} 1500 2830 0 0 {name=l278 lab=vss}
T {wire estimate} 1530 2730 0 0 0.2 0.2 {}
C {capa.sym} 1800 2800 0 0 {name=Cw16 m=1 value=1.5f}
C {lab_pin.sym} 1800 2770 0 0 {name=l279 lab=node6}
C {lab_pin.sym} 1800 2830 0 0 {name=l280 lab=vss}
T {wire estimate} 1830 2730 0 0 0.2 0.2 {}
C {capa.sym} 2100 2800 0 0 {name=Cw17 m=1 value=1.5f}
C {lab_pin.sym} 2100 2770 0 0 {name=l281 lab=node7}
C {lab_pin.sym} 2100 2830 0 0 {name=l282 lab=vss}
T {wire estimate} 2130 2730 0 0 0.2 0.2 {}
C {capa.sym} 0 3060 0 0 {name=Cw18 m=1 value=2f}
C {lab_pin.sym} 0 3030 0 0 {name=l283 lab=node8}
C {lab_pin.sym} 0 3090 0 0 {name=l284 lab=vss}
T {wire estimate} 30 2990 0 0 0.2 0.2 {}
C {capa.sym} 300 3060 0 0 {name=Cw19 m=1 value=1.5f}
C {lab_pin.sym} 300 3030 0 0 {name=l285 lab=node9}
C {lab_pin.sym} 300 3090 0 0 {name=l286 lab=vss}
T {wire estimate} 330 2990 0 0 0.2 0.2 {}
C {capa.sym} 600 3060 0 0 {name=Cw20 m=1 value=1.5f}
C {lab_pin.sym} 600 3030 0 0 {name=l287 lab=node10}
C {lab_pin.sym} 600 3090 0 0 {name=l288 lab=vss}
T {wire estimate} 630 2990 0 0 0.2 0.2 {}
C {capa.sym} 900 3060 0 0 {name=Cw21 m=1 value=1.5f}
C {lab_pin.sym} 900 3030 0 0 {name=l289 lab=node11}
C {lab_pin.sym} 900 3090 0 0 {name=l290 lab=vss}
T {wire estimate} 930 2990 0 0 0.2 0.2 {}
C {capa.sym} 1200 3060 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 1200 3030 0 0 {name=l291 lab=node12}
C {lab_pin.sym} 1200 3090 0 0 {name=l292 lab=vss}
T {wire estimate} 1230 2990 0 0 0.2 0.2 {}
C {capa.sym} 1500 3060 0 0 {name=Cw23 m=1 value=1.5f}
C {lab_pin.sym} 1500 3030 0 0 {name=l293 lab=node13}
C {lab_pin.sym} 1500 3090 0 0 {name=l294 lab=vss}
T {wire estimate} 1530 2990 0 0 0.2 0.2 {}
C {capa.sym} 1800 3060 0 0 {name=Cw24 m=1 value=1.5f}
C {lab_pin.sym} 1800 3030 0 0 {name=l295 lab=node14}
C {lab_pin.sym} 1800 3090 0 0 {name=l296 lab=vss}
T {wire estimate} 1830 2990 0 0 0.2 0.2 {}
C {capa.sym} 2100 3060 0 0 {name=Cw25 m=1 value=1.5f}
C {lab_pin.sym} 2100 3030 0 0 {name=l297 lab=node15}
C {lab_pin.sym} 2100 3090 0 0 {name=l298 lab=vss}
T {wire estimate} 2130 2990 0 0 0.2 0.2 {}
C {capa.sym} 0 3320 0 0 {name=Cw26 m=1 value=2f}
C {lab_pin.sym} 0 3290 0 0 {name=l299 lab=node16}
C {lab_pin.sym} 0 3350 0 0 {name=l300 lab=vss}
T {wire estimate} 30 3250 0 0 0.2 0.2 {}
C {capa.sym} 300 3320 0 0 {name=Cw27 m=1 value=1.5f}
C {lab_pin.sym} 300 3290 0 0 {name=l301 lab=node17}
C {lab_pin.sym} 300 3350 0 0 {name=l302 lab=vss}
T {wire estimate} 330 3250 0 0 0.2 0.2 {}
C {capa.sym} 600 3320 0 0 {name=Cw28 m=1 value=1.5f}
C {lab_pin.sym} 600 3290 0 0 {name=l303 lab=node18}
C {lab_pin.sym} 600 3350 0 0 {name=l304 lab=vss}
T {wire estimate} 630 3250 0 0 0.2 0.2 {}
C {capa.sym} 900 3320 0 0 {name=Cw29 m=1 value=1.5f}
C {lab_pin.sym} 900 3290 0 0 {name=l305 lab=node19}
C {lab_pin.sym} 900 3350 0 0 {name=l306 lab=vss}
T {wire estimate} 930 3250 0 0 0.2 0.2 {}
C {capa.sym} 1200 3320 0 0 {name=Cw30 m=1 value=2f}
C {lab_pin.sym} 1200 3290 0 0 {name=l307 lab=node20}
C {lab_pin.sym} 1200 3350 0 0 {name=l308 lab=vss}
T {wire estimate} 1230 3250 0 0 0.2 0.2 {}
C {capa.sym} 1500 3320 0 0 {name=Cw31 m=1 value=1.5f}
C {lab_pin.sym} 1500 3290 0 0 {name=l309 lab=node21}
C {lab_pin.sym} 1500 3350 0 0 {name=l310 lab=vss}
T {wire estimate} 1530 3250 0 0 0.2 0.2 {}
C {capa.sym} 1800 3320 0 0 {name=Cw32 m=1 value=1.5f}
C {lab_pin.sym} 1800 3290 0 0 {name=l311 lab=node22}
C {lab_pin.sym} 1800 3350 0 0 {name=l312 lab=vss}
T {wire estimate} 1830 3250 0 0 0.2 0.2 {}
C {capa.sym} 2100 3320 0 0 {name=Cw33 m=1 value=1.5f}
C {lab_pin.sym} 2100 3290 0 0 {name=l313 lab=node23}
C {lab_pin.sym} 2100 3350 0 0 {name=l314 lab=vss}
T {wire estimate} 2130 3250 0 0 0.2 0.2 {}
