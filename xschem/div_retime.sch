v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ck2}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ck3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=mo2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=prog2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=out3}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=mod3}
C {opin.sym} -400 -220 0 0 {name=p10 lab=hold3}
C {opin.sym} -400 -200 0 0 {name=p11 lab=div}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPH L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=hold3}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=mod3}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {static, slow input} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNH L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=hold3}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=mod3}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {static, slow input} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPQ L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=nq2}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ck3}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {settles in a half cycle} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNQ L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=nq2}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ck3}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {settles in a half cycle} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPS1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=nmp}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=mo2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {settles in a half cycle} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPS2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=nmp}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=prog2}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {settles in a half cycle} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNS1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=nmp}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=mo2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {2 in series} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNS2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=prog2}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {2 in series} 2140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPO1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=xo}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=o3}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {next to x, no charge sharing} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPO2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 320 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=nq2}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vdd}
T {2 in series with clock} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPO3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=o3}
C {lab_pin.sym} 620 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=nmp}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {2 in series with clock} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPO4 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=o4}
C {lab_pin.sym} 920 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l47 lab=out3}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
T {3 pmos in series} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPO5 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=o3}
C {lab_pin.sym} 1220 170 0 0 {name=l50 lab=o4}
C {lab_pin.sym} 1180 200 0 0 {name=l51 lab=hold3}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vdd}
T {3 pmos in series} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MNO1 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=xo}
C {lab_pin.sym} 1520 230 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1480 200 0 0 {name=l55 lab=nq2}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
T {lvt, 3 in series} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MNO2 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 1820 230 0 0 {name=l58 lab=o2}
C {lab_pin.sym} 1780 200 0 0 {name=l59 lab=nmp}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
T {lvt, 3 in series} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MNO3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=o2}
C {lab_pin.sym} 2120 230 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l63 lab=out3}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vss}
T {lvt, 3 in series} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNO4 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=hold3}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {lvt, 3 in series} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPO6 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l69 lab=yo}
C {lab_pin.sym} 320 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=ck2}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vdd}
T {precharge} 340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNO5 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=yo}
C {lab_pin.sym} 620 430 0 0 {name=l74 lab=o5}
C {lab_pin.sym} 580 400 0 0 {name=l75 lab=xo}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {fast evaluate, low glitch} 640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MNO6 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=o5}
C {lab_pin.sym} 920 430 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l79 lab=ck2}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
T {fast evaluate, low glitch} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPO7 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l81 lab=qbo}
C {lab_pin.sym} 1220 370 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l83 lab=yo}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
T {in retime path} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MNO7 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=qbo}
C {lab_pin.sym} 1520 430 0 0 {name=l86 lab=o6}
C {lab_pin.sym} 1480 400 0 0 {name=l87 lab=ck2}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
T {weaker than stage 2} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MNO8 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=o6}
C {lab_pin.sym} 1820 430 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l91 lab=yo}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vss}
T {weaker than stage 2} 1840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPI L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l93 lab=o}
C {lab_pin.sym} 2120 370 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l95 lab=qbo}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vdd}
T {in retime path} 2140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNI L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=o}
C {lab_pin.sym} 20 630 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=qbo}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vss}
T {in retime path} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPR1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l101 lab=xr}
C {lab_pin.sym} 320 570 0 0 {name=l102 lab=r1}
C {lab_pin.sym} 280 600 0 0 {name=l103 lab=ck}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vdd}
T {next to x, no charge sharing} 340 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPR2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l105 lab=r1}
C {lab_pin.sym} 620 570 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l107 lab=o}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
T {2 pmos in series} 640 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=xr}
C {lab_pin.sym} 920 630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l111 lab=o}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
T {lvt, setup in one ck} 940 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPR3 L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l113 lab=yr}
C {lab_pin.sym} 1220 570 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l115 lab=ck}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
T {precharge} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MNR2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=yr}
C {lab_pin.sym} 1520 630 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 1480 600 0 0 {name=l119 lab=xr}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {fast evaluate, low glitch} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MNR3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=r2}
C {lab_pin.sym} 1820 630 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l123 lab=ck}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vss}
T {fast evaluate, low glitch} 1840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPR4 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l125 lab=qbr}
C {lab_pin.sym} 2120 570 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l127 lab=yr}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vdd}
T {drives output inverter} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNR4 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=qbr}
C {lab_pin.sym} 20 830 0 0 {name=l130 lab=r3}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=ck}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
T {weaker than stage 2} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MNR5 L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=r3}
C {lab_pin.sym} 320 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l135 lab=yr}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vss}
T {weaker than stage 2} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPD L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l137 lab=div}
C {lab_pin.sym} 620 770 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l139 lab=qbr}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vdd}
T {tdc stop and logic clock} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MND L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=div}
C {lab_pin.sym} 920 830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l143 lab=qbr}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
T {tdc stop and logic clock} 940 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 m=1 value=0.5f}
C {lab_pin.sym} 0 1070 0 0 {name=l145 lab=s1}
C {lab_pin.sym} 0 1130 0 0 {name=l146 lab=vss}
T {wire estimate} 40 1090 0 0 0.2 0.2 {}
C {capa.sym} 300 1100 0 0 {name=Cw2 m=1 value=0.5f}
C {lab_pin.sym} 300 1070 0 0 {name=l147 lab=o1}
C {lab_pin.sym} 300 1130 0 0 {name=l148 lab=vss}
T {wire estimate} 340 1090 0 0 0.2 0.2 {}
C {capa.sym} 600 1100 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 600 1070 0 0 {name=l149 lab=o2}
C {lab_pin.sym} 600 1130 0 0 {name=l150 lab=vss}
T {wire estimate} 640 1090 0 0 0.2 0.2 {}
C {capa.sym} 900 1100 0 0 {name=Cw4 m=1 value=0.5f}
C {lab_pin.sym} 900 1070 0 0 {name=l151 lab=o3}
C {lab_pin.sym} 900 1130 0 0 {name=l152 lab=vss}
T {wire estimate} 940 1090 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw5 m=1 value=0.5f}
C {lab_pin.sym} 1200 1070 0 0 {name=l153 lab=o4}
C {lab_pin.sym} 1200 1130 0 0 {name=l154 lab=vss}
T {wire estimate} 1240 1090 0 0 0.2 0.2 {}
C {capa.sym} 1500 1100 0 0 {name=Cw6 m=1 value=0.5f}
C {lab_pin.sym} 1500 1070 0 0 {name=l155 lab=o5}
C {lab_pin.sym} 1500 1130 0 0 {name=l156 lab=vss}
T {wire estimate} 1540 1090 0 0 0.2 0.2 {}
C {capa.sym} 1800 1100 0 0 {name=Cw7 m=1 value=0.5f}
C {lab_pin.sym} 1800 1070 0 0 {name=l157 lab=o6}
C {lab_pin.sym} 1800 1130 0 0 {name=l158 lab=vss}
T {wire estimate} 1840 1090 0 0 0.2 0.2 {}
C {capa.sym} 2100 1100 0 0 {name=Cw8 m=1 value=0.5f}
C {lab_pin.sym} 2100 1070 0 0 {name=l159 lab=r1}
C {lab_pin.sym} 2100 1130 0 0 {name=l160 lab=vss}
T {wire estimate} 2140 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cw9 m=1 value=0.5f}
C {lab_pin.sym} 0 1270 0 0 {name=l161 lab=r2}
C {lab_pin.sym} 0 1330 0 0 {name=l162 lab=vss}
T {wire estimate} 40 1290 0 0 0.2 0.2 {}
C {capa.sym} 300 1300 0 0 {name=Cw10 m=1 value=0.5f}
C {lab_pin.sym} 300 1270 0 0 {name=l163 lab=r3}
C {lab_pin.sym} 300 1330 0 0 {name=l164 lab=vss}
T {wire estimate} 340 1290 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cw11 m=1 value=1f}
C {lab_pin.sym} 600 1270 0 0 {name=l165 lab=nq2}
C {lab_pin.sym} 600 1330 0 0 {name=l166 lab=vss}
T {wire estimate} 640 1290 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=Cw12 m=1 value=1f}
C {lab_pin.sym} 900 1270 0 0 {name=l167 lab=nmp}
C {lab_pin.sym} 900 1330 0 0 {name=l168 lab=vss}
T {wire estimate} 940 1290 0 0 0.2 0.2 {}
C {capa.sym} 1200 1300 0 0 {name=Cw13 m=1 value=1f}
C {lab_pin.sym} 1200 1270 0 0 {name=l169 lab=xo}
C {lab_pin.sym} 1200 1330 0 0 {name=l170 lab=vss}
T {wire estimate} 1240 1290 0 0 0.2 0.2 {}
C {capa.sym} 1500 1300 0 0 {name=Cw14 m=1 value=1f}
C {lab_pin.sym} 1500 1270 0 0 {name=l171 lab=yo}
C {lab_pin.sym} 1500 1330 0 0 {name=l172 lab=vss}
T {wire estimate} 1540 1290 0 0 0.2 0.2 {}
C {capa.sym} 1800 1300 0 0 {name=Cw15 m=1 value=1f}
C {lab_pin.sym} 1800 1270 0 0 {name=l173 lab=qbo}
C {lab_pin.sym} 1800 1330 0 0 {name=l174 lab=vss}
T {wire estimate} 1840 1290 0 0 0.2 0.2 {}
C {capa.sym} 2100 1300 0 0 {name=Cw16 m=1 value=1f}
C {lab_pin.sym} 2100 1270 0 0 {name=l175 lab=o}
C {lab_pin.sym} 2100 1330 0 0 {name=l176 lab=vss}
T {wire estimate} 2140 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=Cw17 m=1 value=1f}
C {lab_pin.sym} 0 1470 0 0 {name=l177 lab=xr}
C {lab_pin.sym} 0 1530 0 0 {name=l178 lab=vss}
T {wire estimate} 40 1490 0 0 0.2 0.2 {}
C {capa.sym} 300 1500 0 0 {name=Cw18 m=1 value=1f}
C {lab_pin.sym} 300 1470 0 0 {name=l179 lab=yr}
C {lab_pin.sym} 300 1530 0 0 {name=l180 lab=vss}
T {wire estimate} 340 1490 0 0 0.2 0.2 {}
C {capa.sym} 600 1500 0 0 {name=Cw19 m=1 value=1f}
C {lab_pin.sym} 600 1470 0 0 {name=l181 lab=qbr}
C {lab_pin.sym} 600 1530 0 0 {name=l182 lab=vss}
T {wire estimate} 640 1490 0 0 0.2 0.2 {}
