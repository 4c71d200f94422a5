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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mt L=0.15 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide tail, sharp decision} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=Mip L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {low vt pair, input near mid rail} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Min L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {low vt pair, input near mid rail} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mlp L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {regeneration} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mln L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {regeneration} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mkp L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {regeneration} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mkn L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {regeneration} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mroutp L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {precharge, small clock load} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mroutn L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {precharge, small clock load} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mrdp L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdd}
T {precharge, small clock load} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mrdn L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {precharge, small clock load} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=Ms1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=q}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vss}
T {nand latch} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Ms2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {latch, min size} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Ms3 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 1520 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vdd}
T {latch, min size} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=Ms4 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1820 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {latch, min size} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Ms5 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=qb}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=s2}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
T {nand latch} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Ms6 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=s2}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {latch, min size} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Ms7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 320 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
T {latch, min size} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Ms8 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=q}
C {lab_pin.sym} 620 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vdd}
T {latch, min size} 640 390 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 900 370 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 900 430 0 0 {name=l78 lab=vss}
T {wire estimate} 940 390 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 1200 370 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 1200 430 0 0 {name=l80 lab=vss}
T {wire estimate} 1240 390 0 0 0.2 0.2 {}
C {capa.sym} 1500 400 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 1500 370 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 1500 430 0 0 {name=l82 lab=vss}
T {wire estimate} 1540 390 0 0 0.2 0.2 {}
C {capa.sym} 1800 400 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1800 370 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1800 430 0 0 {name=l84 lab=vss}
T {wire estimate} 1840 390 0 0 0.2 0.2 {}
C {capa.sym} 2100 400 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 2100 370 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2100 430 0 0 {name=l86 lab=vss}
T {wire estimate} 2140 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw6 m=1 value=0.2f}
C {lab_pin.sym} 0 570 0 0 {name=l87 lab=s1}
C {lab_pin.sym} 0 630 0 0 {name=l88 lab=vss}
T {wire estimate} 40 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cw7 m=1 value=0.2f}
C {lab_pin.sym} 300 570 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 300 630 0 0 {name=l90 lab=vss}
T {wire estimate} 340 590 0 0 0.2 0.2 {}
C {capa.sym} 600 600 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 600 570 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 600 630 0 0 {name=l92 lab=vss}
T {wire estimate} 640 590 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cw9 m=1 value=1f}
C {lab_pin.sym} 900 570 0 0 {name=l93 lab=q}
C {lab_pin.sym} 900 630 0 0 {name=l94 lab=vss}
T {wire estimate} 940 590 0 0 0.2 0.2 {}
