v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck_in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=mod_in}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=prog}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=hold}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ck_out}
C {opin.sym} -400 -260 0 0 {name=p8 lab=mod_out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=e1}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=prog}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {in the word setup path} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPE2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=e}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=e1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {in the word setup path} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNE1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=e}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=prog}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {lvt, word setup path} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=e}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {min, static input} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA1 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=xa}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=ck_in}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {next to x, no charge sharing} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPA2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=qba}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {2 in series with clock} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPA3 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=a2}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=qbm}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {3 in series, word setup} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPA4 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=a2}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=e}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {3 in series, word setup} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=a3}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=qba}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {lvt, 2 in series} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=a3}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=qbm}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
T {lvt, 2 in series} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MNA3 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=a3}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=e}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {lvt, 2 in series} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA5 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=ya}
C {lab_pin.sym} 920 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=ck_in}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
T {precharge} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNA4 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=ya}
C {lab_pin.sym} 1220 230 0 0 {name=l50 lab=a4}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=xa}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
T {fast evaluate, low glitch} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MNA5 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=a4}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l55 lab=ck_in}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {fast evaluate, low glitch} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPA6 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l57 lab=qba}
C {lab_pin.sym} 1820 170 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=ya}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {drives own stage 1} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=qba}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=a5}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=ck_in}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
T {weaker than stage 2} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNA7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=a5}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=ya}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {weaker than stage 2} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPA7 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l69 lab=ck_out}
C {lab_pin.sym} 320 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=qba}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
T {drives next cell clock} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNA8 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=ck_out}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=qba}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {drives next cell clock} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPM1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l77 lab=xm}
C {lab_pin.sym} 920 370 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 880 400 0 0 {name=l79 lab=ck_in}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vdd}
T {next to x, no charge sharing} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPM2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 1220 370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=ck_out}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
T {3 pmos in series} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPM3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l85 lab=m1}
C {lab_pin.sym} 1520 370 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l87 lab=mod_in}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd}
T {3 pmos in series} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPM4 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l89 lab=m2}
C {lab_pin.sym} 1820 370 0 0 {name=l90 lab=m1}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=mod_out}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
T {3 pmos in series} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPM5 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l93 lab=m2}
C {lab_pin.sym} 2120 370 0 0 {name=l94 lab=m1}
C {lab_pin.sym} 2080 400 0 0 {name=l95 lab=hold}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {3 pmos in series} 2140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNM1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=xm}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=m3}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=ck_out}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {lvt, 2 in series} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MNM2 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=m3}
C {lab_pin.sym} 320 630 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=mod_in}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vss}
T {lvt, 2 in series} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=xm}
C {lab_pin.sym} 620 630 0 0 {name=l106 lab=m4}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=mod_out}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vss}
T {hold path, not timed} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=m4}
C {lab_pin.sym} 920 630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l111 lab=hold}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
T {hold path, not timed} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPM6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l113 lab=ym}
C {lab_pin.sym} 1220 570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l115 lab=ck_in}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
T {precharge} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MNM5 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=ym}
C {lab_pin.sym} 1520 630 0 0 {name=l118 lab=m5}
C {lab_pin.sym} 1480 600 0 0 {name=l119 lab=xm}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {fast evaluate, low glitch} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MNM6 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=m5}
C {lab_pin.sym} 1820 630 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l123 lab=ck_in}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {fast evaluate, low glitch} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPM7 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=qbm}
C {lab_pin.sym} 2120 570 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l127 lab=ym}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
T {drives state flop} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNM7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=qbm}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=m6}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=ck_in}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {weaker than stage 2} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MNM8 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=m6}
C {lab_pin.sym} 320 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l135 lab=ym}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vss}
T {weaker than stage 2} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPM8 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l137 lab=mod_out}
C {lab_pin.sym} 620 770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l139 lab=qbm}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vdd}
T {drives previous cell} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MNM9 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=mod_out}
C {lab_pin.sym} 920 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l143 lab=qbm}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
T {drives previous cell} 940 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 0 1070 0 0 {name=l145 lab=e1}
C {lab_pin.sym} 0 1130 0 0 {name=l146 lab=vss}
T {wire estimate} 40 1090 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 300 1070 0 0 {name=l147 lab=a1}
C {lab_pin.sym} 300 1130 0 0 {name=l148 lab=vss}
T {wire estimate} 340 1090 0 0 0.2 0.2 {}
C {capa.sym} 600 1100 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 600 1070 0 0 {name=l149 lab=a2}
C {lab_pin.sym} 600 1130 0 0 {name=l150 lab=vss}
T {wire estimate} 640 1090 0 0 0.2 0.2 {}
C {capa.sym} 900 1100 0 0 {name=Cw4 m=1 value=0.5f}
C {lab_pin.sym} 900 1070 0 0 {name=l151 lab=a3}
C {lab_pin.sym} 900 1130 0 0 {name=l152 lab=vss}
T {wire estimate} 940 1090 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw5 m=1 value=0.5f}
C {lab_pin.sym} 1200 1070 0 0 {name=l153 lab=a4}
C {lab_pin.sym} 1200 1130 0 0 {name=l154 lab=vss}
T {wire estimate} 1240 1090 0 0 0.2 0.2 {}
C {capa.sym} 1500 1100 0 0 {name=Cw6 m=1 value=0.5f}
C {lab_pin.sym} 1500 1070 0 0 {name=l155 lab=a5}
C {lab_pin.sym} 1500 1130 0 0 {name=l156 lab=vss}
T {wire estimate} 1540 1090 0 0 0.2 0.2 {}
C {capa.sym} 1800 1100 0 0 {name=Cw7 m=1 value=0.5f}
C {lab_pin.sym} 1800 1070 0 0 {name=l157 lab=m1}
C {lab_pin.sym} 1800 1130 0 0 {name=l158 lab=vss}
T {wire estimate} 1840 1090 0 0 0.2 0.2 {}
C {capa.sym} 2100 1100 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 2100 1070 0 0 {name=l159 lab=m2}
C {lab_pin.sym} 2100 1130 0 0 {name=l160 lab=vss}
T {wire estimate} 2140 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cw9 m=1 value=0.5f}
C {lab_pin.sym} 0 1270 0 0 {name=l161 lab=m3}
C {lab_pin.sym} 0 1330 0 0 {name=l162 lab=vss}
T {wire estimate} 40 1290 0 0 0.2 0.2 {}
C {capa.sym} 300 1300 0 0 {name=Cw10 m=1 value=0.5f}
C {lab_pin.sym} 300 1270 0 0 {name=l163 lab=m4}
C {lab_pin.sym} 300 1330 0 0 {name=l164 lab=vss}
T {wire estimate} 340 1290 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cw11 m=1 value=0.5f}
C {lab_pin.sym} 600 1270 0 0 {name=l165 lab=m5}
C {lab_pin.sym} 600 1330 0 0 {name=l166 lab=vss}
T {wire estimate} 640 1290 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=Cw12 m=1 value=0.5f}
C {lab_pin.sym} 900 1270 0 0 {name=l167 lab=m6}
C {lab_pin.sym} 900 1330 0 0 {name=l168 lab=vss}
T {wire estimate} 940 1290 0 0 0.2 0.2 {}
C {capa.sym} 1200 1300 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 1200 1270 0 0 {name=l169 lab=e}
C {lab_pin.sym} 1200 1330 0 0 {name=l170 lab=vss}
T {wire estimate} 1240 1290 0 0 0.2 0.2 {}
C {capa.sym} 1500 1300 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 1500 1270 0 0 {name=l171 lab=xa}
C {lab_pin.sym} 1500 1330 0 0 {name=l172 lab=vss}
T {wire estimate} 1540 1290 0 0 0.2 0.2 {}
C {capa.sym} 1800 1300 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 1800 1270 0 0 {name=l173 lab=ya}
C {lab_pin.sym} 1800 1330 0 0 {name=l174 lab=vss}
T {wire estimate} 1840 1290 0 0 0.2 0.2 {}
C {capa.sym} 2100 1300 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 2100 1270 0 0 {name=l175 lab=qba}
C {lab_pin.sym} 2100 1330 0 0 {name=l176 lab=vss}
T {wire estimate} 2140 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 0 1470 0 0 {name=l177 lab=xm}
C {lab_pin.sym} 0 1530 0 0 {name=l178 lab=vss}
T {wire estimate} 40 1490 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 300 1470 0 0 {name=l179 lab=ym}
C {lab_pin.sym} 300 1530 0 0 {name=l180 lab=vss}
T {wire estimate} 340 1490 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 600 1470 0 0 {name=l181 lab=qbm}
C {lab_pin.sym} 600 1530 0 0 {name=l182 lab=vss}
T {wire estimate} 640 1490 0 0 0.2 0.2 {}
