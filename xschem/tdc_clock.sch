v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 70 0 0 {name=p3 lab=stop}
T {stop buffer} -200 -160 0 0 0.4 0.4 {}
T {trunk along the line} 200 -240 0 0 0.4 0.4 {}
T {branches and local drivers, one for each comparator} 780 -160 0 0 0.4 0.4 {}
N -200 70 -60 70 {lab=stop}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Map L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Man L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l4 lab=vss}
N -20 0 -20 140 {lab=stop}
N -60 70 -20 70 {lab=stop}
N 20 30 20 110 {lab=stop_n}
N 20 70 60 70 {lab=stop_n}
T {3/3, small load on stop, fast fall} -40 190 0 0 0.2 0.2 {}
N 60 70 140 70 {lab=stop_n}
N 100 70 100 -100 {lab=stop_n}
N 100 -100 1900 -100 {lab=stop_n}
C {opin.sym} 1900 -100 0 0 {name=p4 lab=stop_n}
C {lab_pin.sym} 400 70 0 1 {name=l5 lab=trunk}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mbp L=0.15 W=24 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vdd}
T {24/8, drives the 140 um trunk} 240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=Mbn L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=vss}
N 180 0 180 140 {lab=stop_n}
N 140 70 180 70 {lab=stop_n}
N 220 30 220 110 {lab=trunk}
N 220 70 260 70 {lab=trunk}
N 260 70 400 70 {lab=trunk}
N 400 70 400 2770 {lab=trunk}
N 400 70 540 70 {lab=trunk}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mc0p L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=Mc0n L=0.15 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=vss}
N 580 0 580 140 {lab=trunk}
N 540 70 580 70 {lab=trunk}
N 620 30 620 110 {lab=branch0}
N 620 70 660 70 {lab=branch0}
T {8/12, falling edge turns the local PMOS on} 560 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 70 0 1 {name=l14 lab=branch0}
N 660 70 760 70 {lab=branch0}
N 760 70 760 630 {lab=branch0}
N 760 70 840 70 {lab=branch0}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Md0p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
T {20/3, 20 to 32 ps rise at the tail, slow fall only precharges} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=Md0n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 140 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 170 0 0 {name=l18 lab=vss}
N 880 0 880 140 {lab=branch0}
N 840 70 880 70 {lab=branch0}
N 920 30 920 110 {lab=sclk0}
N 920 70 960 70 {lab=sclk0}
N 960 70 1900 70 {lab=sclk0}
C {opin.sym} 1900 70 0 0 {name=p5 lab=sclk0}
C {capa.sym} 1500 100 0 0 {name=Cws0 m=1 value=1f}
C {lab_pin.sym} 1500 70 0 0 {name=l19 lab=sclk0}
C {lab_pin.sym} 1500 130 0 0 {name=l20 lab=vss}
T {5 um to the comparator} 1520 90 0 0 0.2 0.2 {}
N 760 350 840 350 {lab=branch0}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=Md1p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l21 lab=vdd}
T {20/3, one comparator} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=Md1n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 450 0 0 {name=l24 lab=vss}
N 880 280 880 420 {lab=branch0}
N 840 350 880 350 {lab=branch0}
N 920 310 920 390 {lab=sclk1}
N 920 350 960 350 {lab=sclk1}
N 960 350 1900 350 {lab=sclk1}
C {opin.sym} 1900 350 0 0 {name=p6 lab=sclk1}
C {capa.sym} 1500 380 0 0 {name=Cws1 m=1 value=1f}
C {lab_pin.sym} 1500 350 0 0 {name=l25 lab=sclk1}
C {lab_pin.sym} 1500 410 0 0 {name=l26 lab=vss}
N 760 630 840 630 {lab=branch0}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=Md2p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 560 0 1 {name=l27 lab=vdd}
T {20/3, one comparator} 940 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=Md2n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 700 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 920 530 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l30 lab=vss}
N 880 560 880 700 {lab=branch0}
N 840 630 880 630 {lab=branch0}
N 920 590 920 670 {lab=sclk2}
N 920 630 960 630 {lab=sclk2}
N 960 630 1900 630 {lab=sclk2}
C {opin.sym} 1900 630 0 0 {name=p7 lab=sclk2}
C {capa.sym} 1500 660 0 0 {name=Cws2 m=1 value=1f}
C {lab_pin.sym} 1500 630 0 0 {name=l31 lab=sclk2}
C {lab_pin.sym} 1500 690 0 0 {name=l32 lab=vss}
C {capa.sym} 1200 620 0 0 {name=Cwb0 m=1 value=7f}
C {lab_pin.sym} 1200 590 0 0 {name=l33 lab=branch0}
C {lab_pin.sym} 1200 650 0 0 {name=l34 lab=vss}
T {35 um branch} 1220 610 0 0 0.2 0.2 {}
N 400 970 540 970 {lab=trunk}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=Mc1p L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 900 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=Mc1n L=0.15 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1040 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 620 870 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 1070 0 0 {name=l38 lab=vss}
N 580 900 580 1040 {lab=trunk}
N 540 970 580 970 {lab=trunk}
N 620 930 620 1010 {lab=branch1}
N 620 970 660 970 {lab=branch1}
T {8/12, as branch 0} 560 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 970 0 1 {name=l39 lab=branch1}
N 660 970 760 970 {lab=branch1}
N 760 970 760 1530 {lab=branch1}
N 760 970 840 970 {lab=branch1}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=Md3p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 900 0 1 {name=l40 lab=vdd}
T {20/3, one comparator} 940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=Md3n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1040 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 920 870 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 920 1070 0 0 {name=l43 lab=vss}
N 880 900 880 1040 {lab=branch1}
N 840 970 880 970 {lab=branch1}
N 920 930 920 1010 {lab=sclk3}
N 920 970 960 970 {lab=sclk3}
N 960 970 1900 970 {lab=sclk3}
C {opin.sym} 1900 970 0 0 {name=p8 lab=sclk3}
C {capa.sym} 1500 1000 0 0 {name=Cws3 m=1 value=1f}
C {lab_pin.sym} 1500 970 0 0 {name=l44 lab=sclk3}
C {lab_pin.sym} 1500 1030 0 0 {name=l45 lab=vss}
N 760 1250 840 1250 {lab=branch1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1180 0 0 {name=Md4p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1180 0 1 {name=l46 lab=vdd}
T {20/3, one comparator} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=Md4n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 1150 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 920 1350 0 0 {name=l49 lab=vss}
N 880 1180 880 1320 {lab=branch1}
N 840 1250 880 1250 {lab=branch1}
N 920 1210 920 1290 {lab=sclk4}
N 920 1250 960 1250 {lab=sclk4}
N 960 1250 1900 1250 {lab=sclk4}
C {opin.sym} 1900 1250 0 0 {name=p9 lab=sclk4}
C {capa.sym} 1500 1280 0 0 {name=Cws4 m=1 value=1f}
C {lab_pin.sym} 1500 1250 0 0 {name=l50 lab=sclk4}
C {lab_pin.sym} 1500 1310 0 0 {name=l51 lab=vss}
N 760 1530 840 1530 {lab=branch1}
C {sky130_fd_pr/pfet_01v8.sym} 900 1460 0 0 {name=Md5p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1460 0 1 {name=l52 lab=vdd}
T {20/3, one comparator} 940 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=Md5n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1600 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 920 1430 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 920 1630 0 0 {name=l55 lab=vss}
N 880 1460 880 1600 {lab=branch1}
N 840 1530 880 1530 {lab=branch1}
N 920 1490 920 1570 {lab=sclk5}
N 920 1530 960 1530 {lab=sclk5}
N 960 1530 1900 1530 {lab=sclk5}
C {opin.sym} 1900 1530 0 0 {name=p10 lab=sclk5}
C {capa.sym} 1500 1560 0 0 {name=Cws5 m=1 value=1f}
C {lab_pin.sym} 1500 1530 0 0 {name=l56 lab=sclk5}
C {lab_pin.sym} 1500 1590 0 0 {name=l57 lab=vss}
C {capa.sym} 1200 1520 0 0 {name=Cwb1 m=1 value=7f}
C {lab_pin.sym} 1200 1490 0 0 {name=l58 lab=branch1}
C {lab_pin.sym} 1200 1550 0 0 {name=l59 lab=vss}
N 400 1870 540 1870 {lab=trunk}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=Mc2p L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1800 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1940 0 0 {name=Mc2n L=0.15 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1940 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 620 1770 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 620 1970 0 0 {name=l63 lab=vss}
N 580 1800 580 1940 {lab=trunk}
N 540 1870 580 1870 {lab=trunk}
N 620 1830 620 1910 {lab=branch2}
N 620 1870 660 1870 {lab=branch2}
T {8/12, as branch 0} 560 1990 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 1870 0 1 {name=l64 lab=branch2}
N 660 1870 760 1870 {lab=branch2}
N 760 1870 760 2430 {lab=branch2}
N 760 1870 840 1870 {lab=branch2}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=Md6p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1800 0 1 {name=l65 lab=vdd}
T {20/3, one comparator} 940 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1940 0 0 {name=Md6n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1940 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 920 1770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 920 1970 0 0 {name=l68 lab=vss}
N 880 1800 880 1940 {lab=branch2}
N 840 1870 880 1870 {lab=branch2}
N 920 1830 920 1910 {lab=sclk6}
N 920 1870 960 1870 {lab=sclk6}
N 960 1870 1900 1870 {lab=sclk6}
C {opin.sym} 1900 1870 0 0 {name=p11 lab=sclk6}
C {capa.sym} 1500 1900 0 0 {name=Cws6 m=1 value=1f}
C {lab_pin.sym} 1500 1870 0 0 {name=l69 lab=sclk6}
C {lab_pin.sym} 1500 1930 0 0 {name=l70 lab=vss}
N 760 2150 840 2150 {lab=branch2}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=Md7p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2080 0 1 {name=l71 lab=vdd}
T {20/3, one comparator} 940 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2220 0 0 {name=Md7n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 920 2050 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 920 2250 0 0 {name=l74 lab=vss}
N 880 2080 880 2220 {lab=branch2}
N 840 2150 880 2150 {lab=branch2}
N 920 2110 920 2190 {lab=sclk7}
N 920 2150 960 2150 {lab=sclk7}
N 960 2150 1900 2150 {lab=sclk7}
C {opin.sym} 1900 2150 0 0 {name=p12 lab=sclk7}
C {capa.sym} 1500 2180 0 0 {name=Cws7 m=1 value=1f}
C {lab_pin.sym} 1500 2150 0 0 {name=l75 lab=sclk7}
C {lab_pin.sym} 1500 2210 0 0 {name=l76 lab=vss}
N 760 2430 840 2430 {lab=branch2}
C {sky130_fd_pr/pfet_01v8.sym} 900 2360 0 0 {name=Md8p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2360 0 1 {name=l77 lab=vdd}
T {20/3, one comparator} 940 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=Md8n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2500 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 2330 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 920 2530 0 0 {name=l80 lab=vss}
N 880 2360 880 2500 {lab=branch2}
N 840 2430 880 2430 {lab=branch2}
N 920 2390 920 2470 {lab=sclk8}
N 920 2430 960 2430 {lab=sclk8}
N 960 2430 1900 2430 {lab=sclk8}
C {opin.sym} 1900 2430 0 0 {name=p13 lab=sclk8}
C {capa.sym} 1500 2460 0 0 {name=Cws8 m=1 value=1f}
C {lab_pin.sym} 1500 2430 0 0 {name=l81 lab=sclk8}
C {lab_pin.sym} 1500 2490 0 0 {name=l82 lab=vss}
C {capa.sym} 1200 2420 0 0 {name=Cwb2 m=1 value=7f}
C {lab_pin.sym} 1200 2390 0 0 {name=l83 lab=branch2}
C {lab_pin.sym} 1200 2450 0 0 {name=l84 lab=vss}
N 400 2770 540 2770 {lab=trunk}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=Mc3p L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2700 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2840 0 0 {name=Mc3n L=0.15 W=12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2840 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 620 2670 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 620 2870 0 0 {name=l88 lab=vss}
N 580 2700 580 2840 {lab=trunk}
N 540 2770 580 2770 {lab=trunk}
N 620 2730 620 2810 {lab=branch3}
N 620 2770 660 2770 {lab=branch3}
T {8/12, as branch 0} 560 2890 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 2770 0 1 {name=l89 lab=branch3}
N 660 2770 760 2770 {lab=branch3}
N 760 2770 760 3330 {lab=branch3}
N 760 2770 840 2770 {lab=branch3}
C {sky130_fd_pr/pfet_01v8.sym} 900 2700 0 0 {name=Md9p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2700 0 1 {name=l90 lab=vdd}
T {20/3, one comparator} 940 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2840 0 0 {name=Md9n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2840 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 2670 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 920 2870 0 0 {name=l93 lab=vss}
N 880 2700 880 2840 {lab=branch3}
N 840 2770 880 2770 {lab=branch3}
N 920 2730 920 2810 {lab=sclk9}
N 920 2770 960 2770 {lab=sclk9}
N 960 2770 1900 2770 {lab=sclk9}
C {opin.sym} 1900 2770 0 0 {name=p14 lab=sclk9}
C {capa.sym} 1500 2800 0 0 {name=Cws9 m=1 value=1f}
C {lab_pin.sym} 1500 2770 0 0 {name=l94 lab=sclk9}
C {lab_pin.sym} 1500 2830 0 0 {name=l95 lab=vss}
N 760 3050 840 3050 {lab=branch3}
C {sky130_fd_pr/pfet_01v8.sym} 900 2980 0 0 {name=Md10p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2980 0 1 {name=l96 lab=vdd}
T {20/3, one comparator} 940 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3120 0 0 {name=Md10n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3120 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 920 2950 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 920 3150 0 0 {name=l99 lab=vss}
N 880 2980 880 3120 {lab=branch3}
N 840 3050 880 3050 {lab=branch3}
N 920 3010 920 3090 {lab=sclk10}
N 920 3050 960 3050 {lab=sclk10}
N 960 3050 1900 3050 {lab=sclk10}
C {opin.sym} 1900 3050 0 0 {name=p15 lab=sclk10}
C {capa.sym} 1500 3080 0 0 {name=Cws10 m=1 value=1f}
C {lab_pin.sym} 1500 3050 0 0 {name=l100 lab=sclk10}
C {lab_pin.sym} 1500 3110 0 0 {name=l101 lab=vss}
N 760 3330 840 3330 {lab=branch3}
C {sky130_fd_pr/pfet_01v8.sym} 900 3260 0 0 {name=Md11p L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3260 0 1 {name=l102 lab=vdd}
T {20/3, one comparator} 940 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3400 0 0 {name=Md11n L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3400 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 3230 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 920 3430 0 0 {name=l105 lab=vss}
N 880 3260 880 3400 {lab=branch3}
N 840 3330 880 3330 {lab=branch3}
N 920 3290 920 3370 {lab=sclk11}
N 920 3330 960 3330 {lab=sclk11}
N 960 3330 1900 3330 {lab=sclk11}
C {opin.sym} 1900 3330 0 0 {name=p16 lab=sclk11}
C {capa.sym} 1500 3360 0 0 {name=Cws11 m=1 value=1f}
C {lab_pin.sym} 1500 3330 0 0 {name=l106 lab=sclk11}
C {lab_pin.sym} 1500 3390 0 0 {name=l107 lab=vss}
C {capa.sym} 1200 3320 0 0 {name=Cwb3 m=1 value=7f}
C {lab_pin.sym} 1200 3290 0 0 {name=l108 lab=branch3}
C {lab_pin.sym} 1200 3350 0 0 {name=l109 lab=vss}
C {capa.sym} 500 3700 0 0 {name=Cwt m=1 value=28f}
C {lab_pin.sym} 500 3670 0 0 {name=l110 lab=trunk}
C {lab_pin.sym} 500 3730 0 0 {name=l111 lab=vss}
T {trunk, 140 um at 0.2 fF/um} 520 3690 0 0 0.2 0.2 {}
C {capa.sym} 300 -220 0 0 {name=Cwa m=1 value=1f}
C {lab_pin.sym} 300 -250 0 0 {name=l112 lab=stop_n}
C {lab_pin.sym} 300 -190 0 0 {name=l113 lab=vss}
T {wire estimate} 320 -230 0 0 0.2 0.2 {}
