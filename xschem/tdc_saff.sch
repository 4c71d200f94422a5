v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1960 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -1940 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -1920 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -1900 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mt L=0.15 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {wide tail, sharp decision} 30 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=Mip L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
T {low vt pair, input near mid rail} 330 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=Min L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vss}
T {low vt pair, input near mid rail} 630 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Mlp L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=vss}
T {regeneration} 930 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mln L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=vss}
T {regeneration} 1230 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mkp L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1520 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vdd}
T {regeneration} 1530 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=Mkn L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1820 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=vdd}
T {regeneration} 1830 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=Mroutp L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=vdd}
T {precharge, small clock load} 2130 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=Mroutn L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=outn}
C {lab_pin.sym} -20 460 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 460 0 0 {name=l36 lab=vdd}
T {precharge, small clock load} 30 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 460 0 0 {name=Mrdp L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 280 460 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 460 0 0 {name=l40 lab=vdd}
T {precharge, small clock load} 330 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 460 0 0 {name=Mrdn L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 580 460 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 460 0 0 {name=l44 lab=vdd}
T {precharge, small clock load} 630 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 460 0 0 {name=Ms1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l45 lab=q}
C {lab_pin.sym} 880 460 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 920 490 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 920 460 0 0 {name=l48 lab=vss}
T {nand latch} 930 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 460 0 0 {name=Ms2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 1180 460 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 490 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 460 0 0 {name=l52 lab=vss}
T {latch, min size} 1230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 460 0 0 {name=Ms3 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1480 460 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 460 0 0 {name=l56 lab=vdd}
T {latch, min size} 1530 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=Ms4 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1780 460 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1820 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 460 0 0 {name=l60 lab=vdd}
T {latch, min size} 1830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 460 0 0 {name=Ms5 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2080 460 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 2120 490 0 0 {name=l63 lab=s2}
C {lab_pin.sym} 2120 460 0 0 {name=l64 lab=vss}
T {nand latch} 2130 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Ms6 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=s2}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l68 lab=vss}
T {latch, min size} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=Ms7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 280 720 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 320 690 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 720 0 0 {name=l72 lab=vdd}
T {latch, min size} 330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=Ms8 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 580 720 0 0 {name=l74 lab=q}
C {lab_pin.sym} 620 690 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 720 0 0 {name=l76 lab=vdd}
T {latch, min size} 630 650 0 0 0.2 0.2 {}
C {capa.sym} 900 720 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 900 690 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 900 750 0 0 {name=l78 lab=vss}
T {wire estimate} 930 650 0 0 0.2 0.2 {}
C {capa.sym} 1200 720 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 1200 690 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 1200 750 0 0 {name=l80 lab=vss}
T {wire estimate} 1230 650 0 0 0.2 0.2 {}
C {capa.sym} 1500 720 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 1500 690 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 1500 750 0 0 {name=l82 lab=vss}
T {wire estimate} 1530 650 0 0 0.2 0.2 {}
C {capa.sym} 1800 720 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1800 690 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1800 750 0 0 {name=l84 lab=vss}
T {wire estimate} 1830 650 0 0 0.2 0.2 {}
C {capa.sym} 2100 720 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 2100 690 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2100 750 0 0 {name=l86 lab=vss}
T {wire estimate} 2130 650 0 0 0.2 0.2 {}
C {capa.sym} 0 980 0 0 {name=Cw6 m=1 value=0.2f}
C {lab_pin.sym} 0 950 0 0 {name=l87 lab=s1}
C {lab_pin.sym} 0 1010 0 0 {name=l88 lab=vss}
T {wire estimate} 30 910 0 0 0.2 0.2 {}
C {capa.sym} 300 980 0 0 {name=Cw7 m=1 value=0.2f}
C {lab_pin.sym} 300 950 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 300 1010 0 0 {name=l90 lab=vss}
T {wire estimate} 330 910 0 0 0.2 0.2 {}
C {capa.sym} 600 980 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 600 950 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 600 1010 0 0 {name=l92 lab=vss}
T {wire estimate} 630 910 0 0 0.2 0.2 {}
C {capa.sym} 900 980 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 900 950 0 0 {name=l93 lab=q}
C {lab_pin.sym} 900 1010 0 0 {name=l94 lab=vss}
T {wire estimate} 930 910 0 0 0.2 0.2 {}
