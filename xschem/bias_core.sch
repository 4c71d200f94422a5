v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} -40 -160 0 0 0.4 0.4 {}
T {beta multiplier, PTAT} 300 -160 0 0 0.4 0.4 {}
T {CTAT share, Vgs over R} 900 -160 0 0 0.4 0.4 {}
T {supply share, subtracted} 1500 -160 0 0 0.4 0.4 {}
T {off clamps and start-up} 1900 -160 0 0 0.4 0.4 {}
T {ibias_dco = 0.48 PTAT + 3.5 CTAT - 2.69 supply} 300 420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=en}
C {opin.sym} -400 -40 0 0 {name=p4 lab=ibias_dco}
N 20 30 20 50 {lab=enb}
N 20 50 20 70 {lab=enb}
N 20 50 60 50 {lab=enb}
N -20 0 -20 50 {lab=en}
N -20 50 -20 100 {lab=en}
N -60 50 -20 50 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MEN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -60 50 0 0 {name=l5 lab=en}
C {lab_pin.sym} 60 50 0 1 {name=l6 lab=enb}
T {min size} 40 80 0 0 0.2 0.2 {}
N 320 30 320 100 {lab=vn}
N 320 100 320 170 {lab=vn}
N 280 200 280 100 {lab=vn}
N 280 100 320 100 {lab=vn}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 320 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l12 lab=vn}
T {1 um, matching} 230 -60 0 0 0.2 0.2 {}
T {1 um, matching} 230 250 0 0 0.2 0.2 {}
N 520 30 520 100 {lab=vp}
N 520 100 520 170 {lab=vp}
N 520 100 560 100 {lab=vp}
N 520 230 520 250 {lab=vr}
N 520 250 520 270 {lab=vr}
N 520 250 600 250 {lab=vr}
N 600 250 600 270 {lab=vr}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2 L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 600 300 0 0 {name=Cwvr m=1 value=1f}
C {lab_pin.sym} 520 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=vp}
C {lab_pin.sym} 560 100 0 1 {name=l16 lab=vp}
C {lab_pin.sym} 480 200 0 0 {name=l17 lab=vn}
C {lab_pin.sym} 520 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 330 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 600 330 0 0 {name=l21 lab=vss}
T {K = 4 against M1} 560 160 0 0 0.2 0.2 {}
T {sets about 11 uA} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 L=1 W=3.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=ibias_dco}
T {PTAT share, 0.48 of M4} 740 40 0 0 0.2 0.2 {}
N 920 30 920 100 {lab=d6}
N 920 100 920 170 {lab=d6}
N 920 100 980 100 {lab=d6}
N 980 100 1040 100 {lab=d6}
N 1040 100 1040 200 {lab=d6}
N 1040 200 1080 200 {lab=d6}
N 880 200 880 260 {lab=g6}
N 880 260 1120 260 {lab=g6}
N 1120 230 1120 260 {lab=g6}
N 1120 260 1120 280 {lab=g6}
N 1120 30 1120 60 {lab=dc}
N 1120 60 1120 170 {lab=dc}
N 1080 0 1080 60 {lab=dc}
N 1080 60 1120 60 {lab=dc}
N 1120 60 1280 60 {lab=dc}
N 1280 60 1280 0 {lab=dc}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6P L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M6 L=1 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 130 0 0 {name=MOFF6 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=M7 L=1 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1120 310 0 0 {name=R2 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MC L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MOC L=1 W=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=14 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 920 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 940 130 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 980 160 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 980 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1100 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 340 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1120 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1320 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l41 lab=ibias_dco}
T {copy of the PTAT current} 800 -60 0 0 0.2 0.2 {}
T {wide, weak inversion, so Vgs falls with temperature} 760 300 0 0 0.2 0.2 {}
T {low Vt follower, headroom at 1.71 V and -40 C} 1140 190 0 0 0.2 0.2 {}
T {about 70 kohm, Vgs of M6 across it} 1140 300 0 0 0.2 0.2 {}
T {wide diode, headroom for M7} 1140 -60 0 0 0.2 0.2 {}
T {CTAT share, 3.5 of MC} 1340 40 0 0 0.2 0.2 {}
N 1520 30 1520 70 {lab=r3}
N 1520 130 1520 150 {lab=vs}
N 1520 150 1520 170 {lab=vs}
N 1480 200 1480 150 {lab=vs}
N 1480 150 1520 150 {lab=vs}
N 1520 150 1680 150 {lab=vs}
N 1680 150 1680 200 {lab=vs}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MRE L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1520 100 0 0 {name=R3 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS L=1 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MSO L=1 W=5.38 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1500 100 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1520 230 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 170 0 0 {name=l48 lab=ibias_dco}
C {lab_pin.sym} 1720 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l50 lab=vss}
T {wide, small drop} 1540 -60 0 0 0.2 0.2 {}
T {about 150 kohm} 1540 90 0 0 0.2 0.2 {}
T {sinks 2.69 of MS, so ibias_dco falls with supply} 1740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1920 30 0 0 {name=l54 lab=vp}
C {lab_pin.sym} 1920 170 0 0 {name=l55 lab=vn}
C {lab_pin.sym} 1880 200 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1920 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l58 lab=vss}
T {min size, off clamps} 1940 -60 0 0 0.2 0.2 {}
N 2120 30 2120 100 {lab=st}
N 2120 100 2120 170 {lab=st}
N 2120 100 2320 100 {lab=st}
N 2320 100 2320 170 {lab=st}
N 2320 100 2480 100 {lab=st}
N 2480 100 2480 200 {lab=st}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSP L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MSN L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MSC L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MST L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=vn}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2280 200 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 2320 230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2520 170 0 0 {name=l68 lab=vp}
C {lab_pin.sym} 2520 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l70 lab=vss}
T {very long start-up leak, 8 um keeps the ss model bin valid} 2140 -60 0 0 0.2 0.2 {}
T {senses a running core} 2140 240 0 0 0.2 0.2 {}
T {start-up kick} 2540 160 0 0 0.2 0.2 {}
C {capa.sym} 2700 80 0 0 {name=Cwlong[2:0] m=1 value=2f}
C {lab_pin.sym} 2700 50 0 0 {name=l71 lab=vp,vn,enb}
C {lab_pin.sym} 2700 110 0 0 {name=l72 lab=vss}
T {long nets, wire estimate} 2740 70 0 0 0.2 0.2 {}
