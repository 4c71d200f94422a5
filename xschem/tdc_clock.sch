v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1960 0 0 {name=p3 lab=stop}
C {opin.sym} -400 -1940 0 0 {name=p4 lab=stop_n}
C {opin.sym} -400 -1920 0 0 {name=p5 lab=sclk0}
C {opin.sym} -400 -1900 0 0 {name=p6 lab=sclk1}
C {opin.sym} -400 -1880 0 0 {name=p7 lab=sclk2}
C {opin.sym} -400 -1860 0 0 {name=p8 lab=sclk3}
C {opin.sym} -400 -1840 0 0 {name=p9 lab=sclk4}
C {opin.sym} -400 -1820 0 0 {name=p10 lab=sclk5}
C {opin.sym} -400 -1800 0 0 {name=p11 lab=sclk6}
C {opin.sym} -400 -1780 0 0 {name=p12 lab=sclk7}
C {opin.sym} -400 -1760 0 0 {name=p13 lab=sclk8}
C {opin.sym} -400 -1740 0 0 {name=p14 lab=sclk9}
C {opin.sym} -400 -1720 0 0 {name=p15 lab=sclk10}
C {opin.sym} -400 -1700 0 0 {name=p16 lab=sclk11}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Map L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stop_n}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=stop}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {sized for speed} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Man L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=stop_n}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=stop}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {sized for speed} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mbp L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=trunk}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=stop_n}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {sized for speed} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mbn L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=trunk}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=stop_n}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {sized for speed} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mc0p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=branch0}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=trunk}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {sized for speed} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mc0n L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=branch0}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=trunk}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {sized for speed} 1540 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cwb0 m=1 value=7f}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=branch0}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=vss}
T {wire estimate} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Md0p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=sclk0}
C {lab_pin.sym} 2120 -30 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=branch0}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {sized for speed} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Md0n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=sclk0}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=branch0}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vss}
T {sized for speed} 40 190 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cws0 m=1 value=1f}
C {lab_pin.sym} 300 170 0 0 {name=l35 lab=sclk0}
C {lab_pin.sym} 300 230 0 0 {name=l36 lab=vss}
T {wire estimate} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Md1p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=sclk1}
C {lab_pin.sym} 620 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=branch0}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vdd}
T {sized for speed} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Md1n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=sclk1}
C {lab_pin.sym} 920 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l43 lab=branch0}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
T {sized for speed} 940 190 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cws1 m=1 value=1f}
C {lab_pin.sym} 1200 170 0 0 {name=l45 lab=sclk1}
C {lab_pin.sym} 1200 230 0 0 {name=l46 lab=vss}
T {wire estimate} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Md2p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=sclk2}
C {lab_pin.sym} 1520 170 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l49 lab=branch0}
C {lab_pin.sym} 1520 200 0 0 {name=l50 lab=vdd}
T {sized for speed} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Md2n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l51 lab=sclk2}
C {lab_pin.sym} 1820 230 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l53 lab=branch0}
C {lab_pin.sym} 1820 200 0 0 {name=l54 lab=vss}
T {sized for speed} 1840 190 0 0 0.2 0.2 {}
C {capa.sym} 2100 200 0 0 {name=Cws2 m=1 value=1f}
C {lab_pin.sym} 2100 170 0 0 {name=l55 lab=sclk2}
C {lab_pin.sym} 2100 230 0 0 {name=l56 lab=vss}
T {wire estimate} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mc1p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l57 lab=branch1}
C {lab_pin.sym} 20 370 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=trunk}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vdd}
T {sized for speed} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mc1n L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l61 lab=branch1}
C {lab_pin.sym} 320 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l63 lab=trunk}
C {lab_pin.sym} 320 400 0 0 {name=l64 lab=vss}
T {sized for speed} 340 390 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cwb1 m=1 value=7f}
C {lab_pin.sym} 600 370 0 0 {name=l65 lab=branch1}
C {lab_pin.sym} 600 430 0 0 {name=l66 lab=vss}
T {wire estimate} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=Md3p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l67 lab=sclk3}
C {lab_pin.sym} 920 370 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l69 lab=branch1}
C {lab_pin.sym} 920 400 0 0 {name=l70 lab=vdd}
T {sized for speed} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Md3n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l71 lab=sclk3}
C {lab_pin.sym} 1220 430 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l73 lab=branch1}
C {lab_pin.sym} 1220 400 0 0 {name=l74 lab=vss}
T {sized for speed} 1240 390 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cws3 m=1 value=1f}
C {lab_pin.sym} 1500 370 0 0 {name=l75 lab=sclk3}
C {lab_pin.sym} 1500 430 0 0 {name=l76 lab=vss}
T {wire estimate} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=Md4p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l77 lab=sclk4}
C {lab_pin.sym} 1820 370 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l79 lab=branch1}
C {lab_pin.sym} 1820 400 0 0 {name=l80 lab=vdd}
T {sized for speed} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=Md4n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l81 lab=sclk4}
C {lab_pin.sym} 2120 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2080 400 0 0 {name=l83 lab=branch1}
C {lab_pin.sym} 2120 400 0 0 {name=l84 lab=vss}
T {sized for speed} 2140 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cws4 m=1 value=1f}
C {lab_pin.sym} 0 570 0 0 {name=l85 lab=sclk4}
C {lab_pin.sym} 0 630 0 0 {name=l86 lab=vss}
T {wire estimate} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=Md5p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l87 lab=sclk5}
C {lab_pin.sym} 320 570 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l89 lab=branch1}
C {lab_pin.sym} 320 600 0 0 {name=l90 lab=vdd}
T {sized for speed} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Md5n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l91 lab=sclk5}
C {lab_pin.sym} 620 630 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l93 lab=branch1}
C {lab_pin.sym} 620 600 0 0 {name=l94 lab=vss}
T {sized for speed} 640 590 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cws5 m=1 value=1f}
C {lab_pin.sym} 900 570 0 0 {name=l95 lab=sclk5}
C {lab_pin.sym} 900 630 0 0 {name=l96 lab=vss}
T {wire estimate} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=Mc2p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l97 lab=branch2}
C {lab_pin.sym} 1220 570 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l99 lab=trunk}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=vdd}
T {sized for speed} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=Mc2n L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l101 lab=branch2}
C {lab_pin.sym} 1520 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l103 lab=trunk}
C {lab_pin.sym} 1520 600 0 0 {name=l104 lab=vss}
T {sized for speed} 1540 590 0 0 0.2 0.2 {}
C {capa.sym} 1800 600 0 0 {name=Cwb2 m=1 value=7f}
C {lab_pin.sym} 1800 570 0 0 {name=l105 lab=branch2}
C {lab_pin.sym} 1800 630 0 0 {name=l106 lab=vss}
T {wire estimate} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=Md6p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l107 lab=sclk6}
C {lab_pin.sym} 2120 570 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l109 lab=branch2}
C {lab_pin.sym} 2120 600 0 0 {name=l110 lab=vdd}
T {sized for speed} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Md6n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l111 lab=sclk6}
C {lab_pin.sym} 20 830 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l113 lab=branch2}
C {lab_pin.sym} 20 800 0 0 {name=l114 lab=vss}
T {sized for speed} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=Cws6 m=1 value=1f}
C {lab_pin.sym} 300 770 0 0 {name=l115 lab=sclk6}
C {lab_pin.sym} 300 830 0 0 {name=l116 lab=vss}
T {wire estimate} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Md7p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l117 lab=sclk7}
C {lab_pin.sym} 620 770 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l119 lab=branch2}
C {lab_pin.sym} 620 800 0 0 {name=l120 lab=vdd}
T {sized for speed} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Md7n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l121 lab=sclk7}
C {lab_pin.sym} 920 830 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l123 lab=branch2}
C {lab_pin.sym} 920 800 0 0 {name=l124 lab=vss}
T {sized for speed} 940 790 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=Cws7 m=1 value=1f}
C {lab_pin.sym} 1200 770 0 0 {name=l125 lab=sclk7}
C {lab_pin.sym} 1200 830 0 0 {name=l126 lab=vss}
T {wire estimate} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Md8p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l127 lab=sclk8}
C {lab_pin.sym} 1520 770 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l129 lab=branch2}
C {lab_pin.sym} 1520 800 0 0 {name=l130 lab=vdd}
T {sized for speed} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=Md8n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l131 lab=sclk8}
C {lab_pin.sym} 1820 830 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1780 800 0 0 {name=l133 lab=branch2}
C {lab_pin.sym} 1820 800 0 0 {name=l134 lab=vss}
T {sized for speed} 1840 790 0 0 0.2 0.2 {}
C {capa.sym} 2100 800 0 0 {name=Cws8 m=1 value=1f}
C {lab_pin.sym} 2100 770 0 0 {name=l135 lab=sclk8}
C {lab_pin.sym} 2100 830 0 0 {name=l136 lab=vss}
T {wire estimate} 2140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mc3p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l137 lab=branch3}
C {lab_pin.sym} 20 970 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l139 lab=trunk}
C {lab_pin.sym} 20 1000 0 0 {name=l140 lab=vdd}
T {sized for speed} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=Mc3n L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l141 lab=branch3}
C {lab_pin.sym} 320 1030 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l143 lab=trunk}
C {lab_pin.sym} 320 1000 0 0 {name=l144 lab=vss}
T {sized for speed} 340 990 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cwb3 m=1 value=7f}
C {lab_pin.sym} 600 970 0 0 {name=l145 lab=branch3}
C {lab_pin.sym} 600 1030 0 0 {name=l146 lab=vss}
T {wire estimate} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=Md9p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l147 lab=sclk9}
C {lab_pin.sym} 920 970 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l149 lab=branch3}
C {lab_pin.sym} 920 1000 0 0 {name=l150 lab=vdd}
T {sized for speed} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Md9n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l151 lab=sclk9}
C {lab_pin.sym} 1220 1030 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l153 lab=branch3}
C {lab_pin.sym} 1220 1000 0 0 {name=l154 lab=vss}
T {sized for speed} 1240 990 0 0 0.2 0.2 {}
C {capa.sym} 1500 1000 0 0 {name=Cws9 m=1 value=1f}
C {lab_pin.sym} 1500 970 0 0 {name=l155 lab=sclk9}
C {lab_pin.sym} 1500 1030 0 0 {name=l156 lab=vss}
T {wire estimate} 1540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=Md10p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l157 lab=sclk10}
C {lab_pin.sym} 1820 970 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l159 lab=branch3}
C {lab_pin.sym} 1820 1000 0 0 {name=l160 lab=vdd}
T {sized for speed} 1840 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=Md10n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l161 lab=sclk10}
C {lab_pin.sym} 2120 1030 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 2080 1000 0 0 {name=l163 lab=branch3}
C {lab_pin.sym} 2120 1000 0 0 {name=l164 lab=vss}
T {sized for speed} 2140 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cws10 m=1 value=1f}
C {lab_pin.sym} 0 1170 0 0 {name=l165 lab=sclk10}
C {lab_pin.sym} 0 1230 0 0 {name=l166 lab=vss}
T {wire estimate} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=Md11p L=0.15 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l167 lab=sclk11}
C {lab_pin.sym} 320 1170 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l169 lab=branch3}
C {lab_pin.sym} 320 1200 0 0 {name=l170 lab=vdd}
T {sized for speed} 340 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Md11n L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l171 lab=sclk11}
C {lab_pin.sym} 620 1230 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l173 lab=branch3}
C {lab_pin.sym} 620 1200 0 0 {name=l174 lab=vss}
T {sized for speed} 640 1190 0 0 0.2 0.2 {}
C {capa.sym} 900 1200 0 0 {name=Cws11 m=1 value=1f}
C {lab_pin.sym} 900 1170 0 0 {name=l175 lab=sclk11}
C {lab_pin.sym} 900 1230 0 0 {name=l176 lab=vss}
T {wire estimate} 940 1190 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cwa m=1 value=1f}
C {lab_pin.sym} 1200 1170 0 0 {name=l177 lab=stop_n}
C {lab_pin.sym} 1200 1230 0 0 {name=l178 lab=vss}
T {wire estimate} 1240 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1200 0 0 {name=Cwt m=1 value=28f}
C {lab_pin.sym} 1500 1170 0 0 {name=l179 lab=trunk}
C {lab_pin.sym} 1500 1230 0 0 {name=l180 lab=vss}
T {wire estimate} 1540 1190 0 0 0.2 0.2 {}
