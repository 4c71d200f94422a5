v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {opin.sym} -400 -320 0 0 {name=p4 lab=ibias_dco}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {min size} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {min size} 300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {long, matching} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {k = 4 against M1} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=vr}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
T {sets about 10 uA} 1080 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M3 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l20 lab=vn}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l23 lab=vdd}
T {long, matching} 1340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M4 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 1580 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vdd}
T {long, matching} 1600 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M5 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l28 lab=ibias_dco}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 1840 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l31 lab=vdd}
T {output, 1:1} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=vp}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l35 lab=vdd}
T {min size, off clamp} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l36 lab=vn}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 280 230 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l39 lab=vss}
T {min size, off clamp} 300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MSP L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l40 lab=st}
C {lab_pin.sym} 500 200 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 540 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l43 lab=vdd}
T {very long, start-up leak} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MSN L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l44 lab=st}
C {lab_pin.sym} 760 200 0 0 {name=l45 lab=vn}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 800 200 0 0 {name=l47 lab=vss}
T {senses running core} 820 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MSC L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l48 lab=st}
C {lab_pin.sym} 1020 200 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1060 230 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l51 lab=vss}
T {min size, off clamp} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MST L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l52 lab=vp}
C {lab_pin.sym} 1280 200 0 0 {name=l53 lab=st}
C {lab_pin.sym} 1320 230 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l55 lab=vss}
T {start-up kick} 1340 190 0 0 0.2 0.2 {}
C {capa.sym} 1560 200 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 1560 170 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1560 230 0 0 {name=l57 lab=vss}
T {wire estimate} 1600 190 0 0 0.2 0.2 {}
C {capa.sym} 1820 200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1820 170 0 0 {name=l58 lab=vn}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
T {wire estimate} 1860 190 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 0 370 0 0 {name=l60 lab=vp}
C {lab_pin.sym} 0 430 0 0 {name=l61 lab=vss}
T {wire estimate} 40 390 0 0 0.2 0.2 {}
C {capa.sym} 260 400 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 260 370 0 0 {name=l62 lab=vr}
C {lab_pin.sym} 260 430 0 0 {name=l63 lab=vss}
T {wire estimate} 300 390 0 0 0.2 0.2 {}
C {capa.sym} 520 400 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 520 370 0 0 {name=l64 lab=st}
C {lab_pin.sym} 520 430 0 0 {name=l65 lab=vss}
T {wire estimate} 560 390 0 0 0.2 0.2 {}
