v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 440 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 480 0 0 {name=p3 lab=tap}
C {ipin.sym} -1100 520 0 0 {name=p4 lab=en}
C {ipin.sym} -1100 560 0 0 {name=p5 lab=enb}
C {ipin.sym} -1100 600 0 0 {name=p6 lab=rst}
C {ipin.sym} -1100 640 0 0 {name=p7 lab=rst_n}
T {clock gate, open while en is high} -1000 -220 0 0 0.4 0.4 {}
N -1100 480 -1040 480 {lab=tap}
N -1040 480 -1040 -30 {lab=tap}
N -1040 -30 -780 -30 {lab=tap}
N -780 -30 -640 -30 {lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=Man L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 0 0 1 {name=l1 lab=vss}
T {1/1 gate, adds 15 ps to the tap} -760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -660 0 0 0 {name=Map L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -820 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} -680 0 0 0 {name=l4 lab=enb}
N -780 30 -780 70 {lab=ck0}
N -780 70 -640 70 {lab=ck0}
N -640 70 -640 30 {lab=ck0}
N -640 70 -400 70 {lab=ck0}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=Moff L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 200 0 1 {name=l5 lab=vss}
T {min, holds ck0 low at rest} -460 160 0 0 0.2 0.2 {}
N -480 170 -480 70 {lab=ck0}
C {lab_pin.sym} -480 230 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l7 lab=enb}
C {lab_pin.sym} -400 70 0 1 {name=l8 lab=ck0}
C {capa.sym} -300 300 0 0 {name=Cw0 m=1 value=1f}
C {lab_pin.sym} -300 270 0 0 {name=l9 lab=ck0}
C {lab_pin.sym} -300 330 0 0 {name=l10 lab=vss}
T {wire estimate} -280 290 0 0 0.2 0.2 {}
N -1100 520 -1000 520 {lab=en}
C {lab_pin.sym} -1000 520 0 1 {name=l11 lab=en}
N -1100 560 -1000 560 {lab=enb}
C {lab_pin.sym} -1000 560 0 1 {name=l12 lab=enb}
N -1100 600 -1000 600 {lab=rst}
C {lab_pin.sym} -1000 600 0 1 {name=l13 lab=rst}
N -1100 640 -1000 640 {lab=rst_n}
C {lab_pin.sym} -1000 640 0 1 {name=l14 lab=rst_n}
T {toggle stage 0} 0 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0a L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vdd}
T {1.26, first stage loads the tap lightly} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M0b L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M0c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=o0}
C {lab_pin.sym} -20 120 0 0 {name=l21 lab=ck0}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=o0}
N 20 30 20 90 {lab=xs0}
C {lab_pin.sym} 20 60 0 1 {name=l23 lab=xs0}
N 20 150 20 230 {lab=x0}
C {lab_pin.sym} 20 190 0 0 {name=l24 lab=x0}
C {sky130_fd_pr/nfet_01v8.sym} 120 260 0 0 {name=M0t L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 260 0 1 {name=l25 lab=vss}
T {0.84 resets, outdrive the stage} 160 320 0 0 0.2 0.2 {}
N 20 190 140 190 {lab=x0}
N 140 190 140 230 {lab=x0}
C {lab_pin.sym} 140 290 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 100 260 0 0 {name=l27 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M0d L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M0e L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 260 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M0f L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 410 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l33 lab=ck0}
C {lab_pin.sym} 280 380 0 0 {name=l34 lab=ck0}
N 140 190 240 190 {lab=x0}
N 240 190 240 260 {lab=x0}
N 240 260 280 260 {lab=x0}
N 320 30 320 230 {lab=y0}
N 320 290 320 350 {lab=ys0}
C {lab_pin.sym} 320 320 0 1 {name=l35 lab=ys0}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M0s L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 0 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 440 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l38 lab=rst_n}
N 440 30 440 130 {lab=y0}
N 440 130 320 130 {lab=y0}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M0g L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 0 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=M0h L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 380 0 0 {name=M0i L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 380 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 660 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 660 410 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=ck0}
N 320 80 560 80 {lab=y0}
N 560 80 560 0 {lab=y0}
N 560 0 620 0 {lab=y0}
N 560 80 560 380 {lab=y0}
N 560 380 620 380 {lab=y0}
C {lab_pin.sym} 560 80 0 1 {name=l45 lab=y0}
N 660 30 660 230 {lab=o0}
N 660 290 660 350 {lab=os0}
C {lab_pin.sym} 660 320 0 1 {name=l46 lab=os0}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=M0r L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 260 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 290 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l49 lab=rst}
N 780 230 780 150 {lab=o0}
N 780 150 660 150 {lab=o0}
C {lab_pin.sym} 660 150 0 0 {name=l50 lab=o0}
N 660 100 900 100 {lab=o0}
C {sky130_fd_pr/pfet_01v8.sym} 960 30 0 0 {name=M0up L=0.15 W=1.26 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l51 lab=vdd}
T {1.26/0.84} 1000 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 170 0 0 {name=M0un L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vss}
N 940 30 940 170 {lab=o0}
N 900 100 940 100 {lab=o0}
N 980 60 980 140 {lab=ob0}
N 980 100 1020 100 {lab=ob0}
N 1020 100 1100 100 {lab=ob0}
C {sky130_fd_pr/pfet_01v8.sym} 1160 30 0 0 {name=M0vp L=0.15 W=0.63 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l55 lab=vdd}
T {0.63/0.42 to the logic} 1200 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 170 0 0 {name=M0vn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=vss}
N 1140 30 1140 170 {lab=ob0}
N 1100 100 1140 100 {lab=ob0}
N 1180 60 1180 140 {lab=q0}
N 1180 100 1220 100 {lab=q0}
C {lab_pin.sym} 1100 100 0 0 {name=l59 lab=ob0}
N 1220 100 1300 100 {lab=q0}
N 1300 100 1300 600 {lab=q0}
C {capa.sym} 0 600 0 0 {name=Cwxs0 m=1 value=0.2f}
C {lab_pin.sym} 0 570 0 0 {name=l60 lab=xs0}
C {lab_pin.sym} 0 630 0 0 {name=l61 lab=vss}
T {wire estimate} 20 590 0 0 0.2 0.2 {}
C {capa.sym} 150 600 0 0 {name=Cwx0 m=1 value=0.5f}
C {lab_pin.sym} 150 570 0 0 {name=l62 lab=x0}
C {lab_pin.sym} 150 630 0 0 {name=l63 lab=vss}
C {capa.sym} 300 600 0 0 {name=Cwy0 m=1 value=0.5f}
C {lab_pin.sym} 300 570 0 0 {name=l64 lab=y0}
C {lab_pin.sym} 300 630 0 0 {name=l65 lab=vss}
C {capa.sym} 450 600 0 0 {name=Cwys0 m=1 value=0.2f}
C {lab_pin.sym} 450 570 0 0 {name=l66 lab=ys0}
C {lab_pin.sym} 450 630 0 0 {name=l67 lab=vss}
C {capa.sym} 600 600 0 0 {name=Cwo0 m=1 value=0.5f}
C {lab_pin.sym} 600 570 0 0 {name=l68 lab=o0}
C {lab_pin.sym} 600 630 0 0 {name=l69 lab=vss}
C {capa.sym} 750 600 0 0 {name=Cwos0 m=1 value=0.2f}
C {lab_pin.sym} 750 570 0 0 {name=l70 lab=os0}
C {lab_pin.sym} 750 630 0 0 {name=l71 lab=vss}
C {capa.sym} 900 600 0 0 {name=Cwob0 m=1 value=1f}
C {lab_pin.sym} 900 570 0 0 {name=l72 lab=ob0}
C {lab_pin.sym} 900 630 0 0 {name=l73 lab=vss}
T {toggle stage 1} 1500 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M1a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 0 0 1 {name=l74 lab=vdd}
T {0.84, input stage} 1540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=M1b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M1c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 260 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 290 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l79 lab=o1}
C {lab_pin.sym} 1480 120 0 0 {name=l80 lab=ob0}
C {lab_pin.sym} 1480 260 0 0 {name=l81 lab=o1}
N 1520 30 1520 90 {lab=xs1}
C {lab_pin.sym} 1520 60 0 1 {name=l82 lab=xs1}
N 1520 150 1520 230 {lab=x1}
C {lab_pin.sym} 1520 190 0 0 {name=l83 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 1620 260 0 0 {name=M1t L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 260 0 1 {name=l84 lab=vss}
N 1520 190 1640 190 {lab=x1}
N 1640 190 1640 230 {lab=x1}
C {lab_pin.sym} 1640 290 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1600 260 0 0 {name=l86 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M1d L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M1e L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 260 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=M1f L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 380 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1820 410 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l92 lab=ob0}
C {lab_pin.sym} 1780 380 0 0 {name=l93 lab=ob0}
N 1640 190 1740 190 {lab=x1}
N 1740 190 1740 260 {lab=x1}
N 1740 260 1780 260 {lab=x1}
N 1820 30 1820 230 {lab=y1}
N 1820 290 1820 350 {lab=ys1}
C {lab_pin.sym} 1820 320 0 1 {name=l94 lab=ys1}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M1s L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 0 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1940 -30 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l97 lab=rst_n}
N 1940 30 1940 130 {lab=y1}
N 1940 130 1820 130 {lab=y1}
C {sky130_fd_pr/pfet_01v8.sym} 2140 0 0 0 {name=M1g L=0.15 W=2.52 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 0 0 1 {name=l98 lab=vdd}
T {2.52, fast carry} 2180 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 260 0 0 {name=M1h L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 260 0 1 {name=l99 lab=vss}
T {1.68 stack, fast carry} 2180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 380 0 0 {name=M1i L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 380 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2160 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2160 410 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l103 lab=ob0}
N 1820 80 2060 80 {lab=y1}
N 2060 80 2060 0 {lab=y1}
N 2060 0 2120 0 {lab=y1}
N 2060 80 2060 380 {lab=y1}
N 2060 380 2120 380 {lab=y1}
C {lab_pin.sym} 2060 80 0 1 {name=l104 lab=y1}
N 2160 30 2160 230 {lab=o1}
N 2160 290 2160 350 {lab=os1}
C {lab_pin.sym} 2160 320 0 1 {name=l105 lab=os1}
C {sky130_fd_pr/nfet_01v8.sym} 2260 260 0 0 {name=M1r L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 260 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2280 290 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2240 260 0 0 {name=l108 lab=rst}
N 2280 230 2280 150 {lab=o1}
N 2280 150 2160 150 {lab=o1}
C {lab_pin.sym} 2160 150 0 0 {name=l109 lab=o1}
N 2160 100 2400 100 {lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 2460 30 0 0 {name=M1up L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 30 0 1 {name=l110 lab=vdd}
T {3.36/1.68, drives the next clock} 2500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 170 0 0 {name=M1un L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2480 200 0 0 {name=l113 lab=vss}
N 2440 30 2440 170 {lab=o1}
N 2400 100 2440 100 {lab=o1}
N 2480 60 2480 140 {lab=ob1}
N 2480 100 2520 100 {lab=ob1}
N 2520 100 2600 100 {lab=ob1}
C {sky130_fd_pr/pfet_01v8.sym} 2660 30 0 0 {name=M1vp L=0.15 W=0.63 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 30 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 170 0 0 {name=M1vn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 170 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l117 lab=vss}
N 2640 30 2640 170 {lab=ob1}
N 2600 100 2640 100 {lab=ob1}
N 2680 60 2680 140 {lab=q1}
N 2680 100 2720 100 {lab=q1}
C {lab_pin.sym} 2600 100 0 0 {name=l118 lab=ob1}
N 2720 100 2800 100 {lab=q1}
N 2800 100 2800 600 {lab=q1}
C {capa.sym} 1500 600 0 0 {name=Cwxs1 m=1 value=0.2f}
C {lab_pin.sym} 1500 570 0 0 {name=l119 lab=xs1}
C {lab_pin.sym} 1500 630 0 0 {name=l120 lab=vss}
T {wire estimate} 1520 590 0 0 0.2 0.2 {}
C {capa.sym} 1650 600 0 0 {name=Cwx1 m=1 value=0.5f}
C {lab_pin.sym} 1650 570 0 0 {name=l121 lab=x1}
C {lab_pin.sym} 1650 630 0 0 {name=l122 lab=vss}
C {capa.sym} 1800 600 0 0 {name=Cwy1 m=1 value=0.5f}
C {lab_pin.sym} 1800 570 0 0 {name=l123 lab=y1}
C {lab_pin.sym} 1800 630 0 0 {name=l124 lab=vss}
C {capa.sym} 1950 600 0 0 {name=Cwys1 m=1 value=0.2f}
C {lab_pin.sym} 1950 570 0 0 {name=l125 lab=ys1}
C {lab_pin.sym} 1950 630 0 0 {name=l126 lab=vss}
C {capa.sym} 2100 600 0 0 {name=Cwo1 m=1 value=0.5f}
C {lab_pin.sym} 2100 570 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 2100 630 0 0 {name=l128 lab=vss}
C {capa.sym} 2250 600 0 0 {name=Cwos1 m=1 value=0.2f}
C {lab_pin.sym} 2250 570 0 0 {name=l129 lab=os1}
C {lab_pin.sym} 2250 630 0 0 {name=l130 lab=vss}
C {capa.sym} 2400 600 0 0 {name=Cwob1 m=1 value=1f}
C {lab_pin.sym} 2400 570 0 0 {name=l131 lab=ob1}
C {lab_pin.sym} 2400 630 0 0 {name=l132 lab=vss}
T {toggle stage 2} 3000 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M2a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 0 0 1 {name=l133 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 120 0 0 {name=M2b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=M2c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 260 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3020 -30 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 3020 290 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l138 lab=o2}
C {lab_pin.sym} 2980 120 0 0 {name=l139 lab=ob1}
C {lab_pin.sym} 2980 260 0 0 {name=l140 lab=o2}
N 3020 30 3020 90 {lab=xs2}
C {lab_pin.sym} 3020 60 0 1 {name=l141 lab=xs2}
N 3020 150 3020 230 {lab=x2}
C {lab_pin.sym} 3020 190 0 0 {name=l142 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 3120 260 0 0 {name=M2t L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 260 0 1 {name=l143 lab=vss}
N 3020 190 3140 190 {lab=x2}
N 3140 190 3140 230 {lab=x2}
C {lab_pin.sym} 3140 290 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 3100 260 0 0 {name=l145 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M2d L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 0 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 260 0 0 {name=M2e L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 260 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 380 0 0 {name=M2f L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 380 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3320 -30 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3320 410 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 3280 0 0 0 {name=l151 lab=ob1}
C {lab_pin.sym} 3280 380 0 0 {name=l152 lab=ob1}
N 3140 190 3240 190 {lab=x2}
N 3240 190 3240 260 {lab=x2}
N 3240 260 3280 260 {lab=x2}
N 3320 30 3320 230 {lab=y2}
N 3320 290 3320 350 {lab=ys2}
C {lab_pin.sym} 3320 320 0 1 {name=l153 lab=ys2}
C {sky130_fd_pr/pfet_01v8.sym} 3420 0 0 0 {name=M2s L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 0 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 3440 -30 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3400 0 0 0 {name=l156 lab=rst_n}
N 3440 30 3440 130 {lab=y2}
N 3440 130 3320 130 {lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 3640 0 0 0 {name=M2g L=0.15 W=2.52 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 0 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3640 260 0 0 {name=M2h L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 260 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3640 380 0 0 {name=M2i L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 380 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3660 -30 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 3660 410 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3620 260 0 0 {name=l162 lab=ob1}
N 3320 80 3560 80 {lab=y2}
N 3560 80 3560 0 {lab=y2}
N 3560 0 3620 0 {lab=y2}
N 3560 80 3560 380 {lab=y2}
N 3560 380 3620 380 {lab=y2}
C {lab_pin.sym} 3560 80 0 1 {name=l163 lab=y2}
N 3660 30 3660 230 {lab=o2}
N 3660 290 3660 350 {lab=os2}
C {lab_pin.sym} 3660 320 0 1 {name=l164 lab=os2}
C {sky130_fd_pr/nfet_01v8.sym} 3760 260 0 0 {name=M2r L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 260 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3780 290 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 3740 260 0 0 {name=l167 lab=rst}
N 3780 230 3780 150 {lab=o2}
N 3780 150 3660 150 {lab=o2}
C {lab_pin.sym} 3660 150 0 0 {name=l168 lab=o2}
N 3660 100 3900 100 {lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 3960 30 0 0 {name=M2up L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 30 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 170 0 0 {name=M2un L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 170 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3980 200 0 0 {name=l172 lab=vss}
N 3940 30 3940 170 {lab=o2}
N 3900 100 3940 100 {lab=o2}
N 3980 60 3980 140 {lab=ob2}
N 3980 100 4020 100 {lab=ob2}
N 4020 100 4100 100 {lab=ob2}
C {sky130_fd_pr/pfet_01v8.sym} 4160 30 0 0 {name=M2vp L=0.15 W=0.63 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 30 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4160 170 0 0 {name=M2vn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 170 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 4180 200 0 0 {name=l176 lab=vss}
N 4140 30 4140 170 {lab=ob2}
N 4100 100 4140 100 {lab=ob2}
N 4180 60 4180 140 {lab=q2}
N 4180 100 4220 100 {lab=q2}
C {lab_pin.sym} 4100 100 0 0 {name=l177 lab=ob2}
N 4220 100 4300 100 {lab=q2}
N 4300 100 4300 600 {lab=q2}
C {capa.sym} 3000 600 0 0 {name=Cwxs2 m=1 value=0.2f}
C {lab_pin.sym} 3000 570 0 0 {name=l178 lab=xs2}
C {lab_pin.sym} 3000 630 0 0 {name=l179 lab=vss}
T {wire estimate} 3020 590 0 0 0.2 0.2 {}
C {capa.sym} 3150 600 0 0 {name=Cwx2 m=1 value=0.5f}
C {lab_pin.sym} 3150 570 0 0 {name=l180 lab=x2}
C {lab_pin.sym} 3150 630 0 0 {name=l181 lab=vss}
C {capa.sym} 3300 600 0 0 {name=Cwy2 m=1 value=0.5f}
C {lab_pin.sym} 3300 570 0 0 {name=l182 lab=y2}
C {lab_pin.sym} 3300 630 0 0 {name=l183 lab=vss}
C {capa.sym} 3450 600 0 0 {name=Cwys2 m=1 value=0.2f}
C {lab_pin.sym} 3450 570 0 0 {name=l184 lab=ys2}
C {lab_pin.sym} 3450 630 0 0 {name=l185 lab=vss}
C {capa.sym} 3600 600 0 0 {name=Cwo2 m=1 value=0.5f}
C {lab_pin.sym} 3600 570 0 0 {name=l186 lab=o2}
C {lab_pin.sym} 3600 630 0 0 {name=l187 lab=vss}
C {capa.sym} 3750 600 0 0 {name=Cwos2 m=1 value=0.2f}
C {lab_pin.sym} 3750 570 0 0 {name=l188 lab=os2}
C {lab_pin.sym} 3750 630 0 0 {name=l189 lab=vss}
C {capa.sym} 3900 600 0 0 {name=Cwob2 m=1 value=1f}
C {lab_pin.sym} 3900 570 0 0 {name=l190 lab=ob2}
C {lab_pin.sym} 3900 630 0 0 {name=l191 lab=vss}
T {toggle stage 3} 4500 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=M3a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 0 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 120 0 0 {name=M3b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 120 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 260 0 0 {name=M3c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 260 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 4520 -30 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 4520 290 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 4480 0 0 0 {name=l197 lab=o3}
C {lab_pin.sym} 4480 120 0 0 {name=l198 lab=ob2}
C {lab_pin.sym} 4480 260 0 0 {name=l199 lab=o3}
N 4520 30 4520 90 {lab=xs3}
C {lab_pin.sym} 4520 60 0 1 {name=l200 lab=xs3}
N 4520 150 4520 230 {lab=x3}
C {lab_pin.sym} 4520 190 0 0 {name=l201 lab=x3}
C {sky130_fd_pr/nfet_01v8.sym} 4620 260 0 0 {name=M3t L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 260 0 1 {name=l202 lab=vss}
N 4520 190 4640 190 {lab=x3}
N 4640 190 4640 230 {lab=x3}
C {lab_pin.sym} 4640 290 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4600 260 0 0 {name=l204 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M3d L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 0 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 260 0 0 {name=M3e L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 260 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 380 0 0 {name=M3f L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 380 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 4820 -30 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 4820 410 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 4780 0 0 0 {name=l210 lab=ob2}
C {lab_pin.sym} 4780 380 0 0 {name=l211 lab=ob2}
N 4640 190 4740 190 {lab=x3}
N 4740 190 4740 260 {lab=x3}
N 4740 260 4780 260 {lab=x3}
N 4820 30 4820 230 {lab=y3}
N 4820 290 4820 350 {lab=ys3}
C {lab_pin.sym} 4820 320 0 1 {name=l212 lab=ys3}
C {sky130_fd_pr/pfet_01v8.sym} 4920 0 0 0 {name=M3s L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 0 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 4940 -30 0 0 {name=l214 lab=vdd}
C {lab_pin.sym} 4900 0 0 0 {name=l215 lab=rst_n}
N 4940 30 4940 130 {lab=y3}
N 4940 130 4820 130 {lab=y3}
C {sky130_fd_pr/pfet_01v8.sym} 5140 0 0 0 {name=M3g L=0.15 W=2.52 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 0 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5140 260 0 0 {name=M3h L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 260 0 1 {name=l217 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5140 380 0 0 {name=M3i L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5160 380 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 5160 -30 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 5160 410 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 5120 260 0 0 {name=l221 lab=ob2}
N 4820 80 5060 80 {lab=y3}
N 5060 80 5060 0 {lab=y3}
N 5060 0 5120 0 {lab=y3}
N 5060 80 5060 380 {lab=y3}
N 5060 380 5120 380 {lab=y3}
C {lab_pin.sym} 5060 80 0 1 {name=l222 lab=y3}
N 5160 30 5160 230 {lab=o3}
N 5160 290 5160 350 {lab=os3}
C {lab_pin.sym} 5160 320 0 1 {name=l223 lab=os3}
C {sky130_fd_pr/nfet_01v8.sym} 5260 260 0 0 {name=M3r L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 260 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 5280 290 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 5240 260 0 0 {name=l226 lab=rst}
N 5280 230 5280 150 {lab=o3}
N 5280 150 5160 150 {lab=o3}
C {lab_pin.sym} 5160 150 0 0 {name=l227 lab=o3}
N 5160 100 5400 100 {lab=o3}
C {sky130_fd_pr/pfet_01v8.sym} 5460 30 0 0 {name=M3up L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 30 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5460 170 0 0 {name=M3un L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 170 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 5480 0 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 5480 200 0 0 {name=l231 lab=vss}
N 5440 30 5440 170 {lab=o3}
N 5400 100 5440 100 {lab=o3}
N 5480 60 5480 140 {lab=ob3}
N 5480 100 5520 100 {lab=ob3}
N 5520 100 5600 100 {lab=ob3}
C {sky130_fd_pr/pfet_01v8.sym} 5660 30 0 0 {name=M3vp L=0.15 W=0.63 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 30 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5660 170 0 0 {name=M3vn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 170 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 5680 0 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 5680 200 0 0 {name=l235 lab=vss}
N 5640 30 5640 170 {lab=ob3}
N 5600 100 5640 100 {lab=ob3}
N 5680 60 5680 140 {lab=q3}
N 5680 100 5720 100 {lab=q3}
C {lab_pin.sym} 5600 100 0 0 {name=l236 lab=ob3}
N 5720 100 5800 100 {lab=q3}
N 5800 100 5800 600 {lab=q3}
C {capa.sym} 4500 600 0 0 {name=Cwxs3 m=1 value=0.2f}
C {lab_pin.sym} 4500 570 0 0 {name=l237 lab=xs3}
C {lab_pin.sym} 4500 630 0 0 {name=l238 lab=vss}
T {wire estimate} 4520 590 0 0 0.2 0.2 {}
C {capa.sym} 4650 600 0 0 {name=Cwx3 m=1 value=0.5f}
C {lab_pin.sym} 4650 570 0 0 {name=l239 lab=x3}
C {lab_pin.sym} 4650 630 0 0 {name=l240 lab=vss}
C {capa.sym} 4800 600 0 0 {name=Cwy3 m=1 value=0.5f}
C {lab_pin.sym} 4800 570 0 0 {name=l241 lab=y3}
C {lab_pin.sym} 4800 630 0 0 {name=l242 lab=vss}
C {capa.sym} 4950 600 0 0 {name=Cwys3 m=1 value=0.2f}
C {lab_pin.sym} 4950 570 0 0 {name=l243 lab=ys3}
C {lab_pin.sym} 4950 630 0 0 {name=l244 lab=vss}
C {capa.sym} 5100 600 0 0 {name=Cwo3 m=1 value=0.5f}
C {lab_pin.sym} 5100 570 0 0 {name=l245 lab=o3}
C {lab_pin.sym} 5100 630 0 0 {name=l246 lab=vss}
C {capa.sym} 5250 600 0 0 {name=Cwos3 m=1 value=0.2f}
C {lab_pin.sym} 5250 570 0 0 {name=l247 lab=os3}
C {lab_pin.sym} 5250 630 0 0 {name=l248 lab=vss}
C {capa.sym} 5400 600 0 0 {name=Cwob3 m=1 value=1f}
C {lab_pin.sym} 5400 570 0 0 {name=l249 lab=ob3}
C {lab_pin.sym} 5400 630 0 0 {name=l250 lab=vss}
T {toggle stage 4} 6000 -220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=M4a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 0 0 1 {name=l251 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6000 120 0 0 {name=M4b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 120 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6000 260 0 0 {name=M4c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 260 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 6020 -30 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 6020 290 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 5980 0 0 0 {name=l256 lab=o4}
C {lab_pin.sym} 5980 120 0 0 {name=l257 lab=ob3}
C {lab_pin.sym} 5980 260 0 0 {name=l258 lab=o4}
N 6020 30 6020 90 {lab=xs4}
C {lab_pin.sym} 6020 60 0 1 {name=l259 lab=xs4}
N 6020 150 6020 230 {lab=x4}
C {lab_pin.sym} 6020 190 0 0 {name=l260 lab=x4}
C {sky130_fd_pr/nfet_01v8.sym} 6120 260 0 0 {name=M4t L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6140 260 0 1 {name=l261 lab=vss}
N 6020 190 6140 190 {lab=x4}
N 6140 190 6140 230 {lab=x4}
C {lab_pin.sym} 6140 290 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 6100 260 0 0 {name=l263 lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=M4d L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 0 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6300 260 0 0 {name=M4e L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 260 0 1 {name=l265 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 380 0 0 {name=M4f L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 380 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 6320 -30 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 6320 410 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 6280 0 0 0 {name=l269 lab=ob3}
C {lab_pin.sym} 6280 380 0 0 {name=l270 lab=ob3}
N 6140 190 6240 190 {lab=x4}
N 6240 190 6240 260 {lab=x4}
N 6240 260 6280 260 {lab=x4}
N 6320 30 6320 230 {lab=y4}
N 6320 290 6320 350 {lab=ys4}
C {lab_pin.sym} 6320 320 0 1 {name=l271 lab=ys4}
C {sky130_fd_pr/pfet_01v8.sym} 6420 0 0 0 {name=M4s L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6440 0 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} 6440 -30 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 6400 0 0 0 {name=l274 lab=rst_n}
N 6440 30 6440 130 {lab=y4}
N 6440 130 6320 130 {lab=y4}
C {sky130_fd_pr/pfet_01v8.sym} 6640 0 0 0 {name=M4g L=0.15 W=2.52 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6660 0 0 1 {name=l275 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6640 260 0 0 {name=M4h L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6660 260 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6640 380 0 0 {name=M4i L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6660 380 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 6660 -30 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 6660 410 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 6620 260 0 0 {name=l280 lab=ob3}
N 6320 80 6560 80 {lab=y4}
N 6560 80 6560 0 {lab=y4}
N 6560 0 6620 0 {lab=y4}
N 6560 80 6560 380 {lab=y4}
N 6560 380 6620 380 {lab=y4}
C {lab_pin.sym} 6560 80 0 1 {name=l281 lab=y4}
N 6660 30 6660 230 {lab=o4}
N 6660 290 6660 350 {lab=os4}
C {lab_pin.sym} 6660 320 0 1 {name=l282 lab=os4}
C {sky130_fd_pr/nfet_01v8.sym} 6760 260 0 0 {name=M4r L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6780 260 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 6780 290 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 6740 260 0 0 {name=l285 lab=rst}
N 6780 230 6780 150 {lab=o4}
N 6780 150 6660 150 {lab=o4}
C {lab_pin.sym} 6660 150 0 0 {name=l286 lab=o4}
N 6660 100 6900 100 {lab=o4}
C {sky130_fd_pr/pfet_01v8.sym} 6960 30 0 0 {name=M4up L=0.15 W=3.36 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 30 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6960 170 0 0 {name=M4un L=0.15 W=1.68 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 170 0 1 {name=l288 lab=vss}
C {lab_pin.sym} 6980 0 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 6980 200 0 0 {name=l290 lab=vss}
N 6940 30 6940 170 {lab=o4}
N 6900 100 6940 100 {lab=o4}
N 6980 60 6980 140 {lab=ob4}
N 6980 100 7020 100 {lab=ob4}
N 7020 100 7100 100 {lab=ob4}
C {sky130_fd_pr/pfet_01v8.sym} 7160 30 0 0 {name=M4vp L=0.15 W=0.63 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 30 0 1 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7160 170 0 0 {name=M4vn L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 170 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 7180 0 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 7180 200 0 0 {name=l294 lab=vss}
N 7140 30 7140 170 {lab=ob4}
N 7100 100 7140 100 {lab=ob4}
N 7180 60 7180 140 {lab=q4}
N 7180 100 7220 100 {lab=q4}
C {lab_pin.sym} 7100 100 0 0 {name=l295 lab=ob4}
N 7220 100 7300 100 {lab=q4}
N 7300 100 7300 600 {lab=q4}
C {capa.sym} 6000 600 0 0 {name=Cwxs4 m=1 value=0.2f}
C {lab_pin.sym} 6000 570 0 0 {name=l296 lab=xs4}
C {lab_pin.sym} 6000 630 0 0 {name=l297 lab=vss}
T {wire estimate} 6020 590 0 0 0.2 0.2 {}
C {capa.sym} 6150 600 0 0 {name=Cwx4 m=1 value=0.5f}
C {lab_pin.sym} 6150 570 0 0 {name=l298 lab=x4}
C {lab_pin.sym} 6150 630 0 0 {name=l299 lab=vss}
C {capa.sym} 6300 600 0 0 {name=Cwy4 m=1 value=0.5f}
C {lab_pin.sym} 6300 570 0 0 {name=l300 lab=y4}
C {lab_pin.sym} 6300 630 0 0 {name=l301 lab=vss}
C {capa.sym} 6450 600 0 0 {name=Cwys4 m=1 value=0.2f}
C {lab_pin.sym} 6450 570 0 0 {name=l302 lab=ys4}
C {lab_pin.sym} 6450 630 0 0 {name=l303 lab=vss}
C {capa.sym} 6600 600 0 0 {name=Cwo4 m=1 value=0.5f}
C {lab_pin.sym} 6600 570 0 0 {name=l304 lab=o4}
C {lab_pin.sym} 6600 630 0 0 {name=l305 lab=vss}
C {capa.sym} 6750 600 0 0 {name=Cwos4 m=1 value=0.2f}
C {lab_pin.sym} 6750 570 0 0 {name=l306 lab=os4}
C {lab_pin.sym} 6750 630 0 0 {name=l307 lab=vss}
C {capa.sym} 6900 600 0 0 {name=Cwob4 m=1 value=1f}
C {lab_pin.sym} 6900 570 0 0 {name=l308 lab=ob4}
C {lab_pin.sym} 6900 630 0 0 {name=l309 lab=vss}
C {opin.sym} 7300 600 0 0 {name=p8 lab=q4}
C {opin.sym} 5800 600 0 0 {name=p9 lab=q3}
C {opin.sym} 4300 600 0 0 {name=p10 lab=q2}
C {opin.sym} 2800 600 0 0 {name=p11 lab=q1}
C {opin.sym} 1300 600 0 0 {name=p12 lab=q0}
