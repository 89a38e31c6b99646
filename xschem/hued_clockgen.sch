v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_clockgen: non-overlapping two-phase clock} -400 -360 0 0 0.4 0.4 {}
T {cross-coupled NAND pair with delay chains} -400 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -170 0 0 {name=p4 lab=p1}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=p1_b}
C {devices/opin.sym} -400 -110 0 0 {name=p6 lab=p1d}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=p1d_b}
C {devices/opin.sym} -400 -50 0 0 {name=p8 lab=p2}
C {devices/opin.sym} -400 -20 0 0 {name=p9 lab=p2_b}
C {devices/opin.sym} -400 10 0 0 {name=p10 lab=p2d}
C {devices/opin.sym} -400 40 0 0 {name=p11 lab=p2d_b}
C {devices/opin.sym} -400 70 0 0 {name=p12 lab=latch}
T {clock input, minimum first stage to load the bench source lightly} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=ck_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l5 lab=ck_n}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 420 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10 lab=ck_n}
C {devices/lab_pin.sym} 420 270 0 0 {name=l11 lab=ck1}
C {devices/lab_pin.sym} 420 240 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l13 lab=ck1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l14 lab=ck_n}
C {devices/lab_pin.sym} 420 390 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 360 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 lab=ck1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l19 lab=ck2}
C {devices/lab_pin.sym} 420 480 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l21 lab=ck2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 lab=ck1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l24 lab=vss}
T {phase 1 set gate, opens only once p2d and p2d_b are off} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=p2d}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=fb1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l29 lab=fb1}
C {devices/lab_pin.sym} 780 120 0 0 {name=l30 lab=p2d}
C {devices/lab_pin.sym} 820 150 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 240 0 0 {name=l34 lab=ck1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=set1_b}
C {devices/lab_pin.sym} 820 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 780 360 0 0 {name=l38 lab=p2d_b}
C {devices/lab_pin.sym} 820 390 0 0 {name=l39 lab=set1_b}
C {devices/lab_pin.sym} 820 360 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 480 0 0 {name=l42 lab=fb1}
C {devices/lab_pin.sym} 820 510 0 0 {name=l43 lab=set1_b}
C {devices/lab_pin.sym} 820 480 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 lab=set1_b}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=ck1}
C {devices/lab_pin.sym} 820 630 0 0 {name=l47 lab=set1_s1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l49 lab=set1_s1}
C {devices/lab_pin.sym} 780 720 0 0 {name=l50 lab=p2d_b}
C {devices/lab_pin.sym} 820 750 0 0 {name=l51 lab=set1_s2}
C {devices/lab_pin.sym} 820 720 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 0 {name=l53 lab=set1_s2}
C {devices/lab_pin.sym} 780 840 0 0 {name=l54 lab=fb1}
C {devices/lab_pin.sym} 820 870 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 840 0 0 {name=l56 lab=vss}
T {phase 1 delay, L = 0.3 devices slow only the closing edge, the p1d lag reaches 0.3 ns at ff_hot only with the drawn wiring} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 lab=set1_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l59 lab=dl1_1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M16 L=0.3 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l61 lab=dl1_1}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l62 lab=set1_b}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M17 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l66 lab=dl1_1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l67 lab=dl1_2}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l69 lab=dl1_2}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l70 lab=dl1_1}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l74 lab=dl1_2}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l75 lab=on1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 L=0.3 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l77 lab=on1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=dl1_2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=vss}
T {equal NAND2 gates so p1 and p1d rise together, p1 ends with the clock} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 lab=ck1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l83 lab=g1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l86 lab=on1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l87 lab=g1}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M23 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l89 lab=g1}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l90 lab=ck1}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l91 lab=g1_s1}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M24 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l93 lab=g1_s1}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l94 lab=on1}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l99 lab=g1d}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l102 lab=on1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l103 lab=g1d}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=M27 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l105 lab=g1d}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l107 lab=g1d_s1}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 840 0 0 {name=M28 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l109 lab=g1d_s1}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l110 lab=on1}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l112 lab=vss}
T {p1 drivers, 11/40 final stage, 0.6 pF edges near 0.3 ns at ss_cold (316 ps drawn)} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M29 L=0.15 W=1.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l114 lab=g1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l115 lab=p1_h1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=M30 L=0.15 W=0.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l117 lab=p1_h1}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l118 lab=g1}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=M31 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l122 lab=p1_h1}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l123 lab=p1_h2}
C {devices/lab_pin.sym} 2020 240 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=M32 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l125 lab=p1_h2}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l126 lab=p1_h1}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=M33 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l130 lab=p1_h2}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l131 lab=p1}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M34 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l133 lab=p1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l134 lab=p1_h2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 720 0 0 {name=M35 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l138 lab=g1}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l139 lab=p1_l1}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 840 0 0 {name=M36 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l141 lab=p1_l1}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l142 lab=g1}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 960 0 0 {name=M37 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l146 lab=p1_l1}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l147 lab=p1_b}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1080 0 0 {name=M38 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l149 lab=p1_b}
C {devices/lab_pin.sym} 1980 1080 0 0 {name=l150 lab=p1_l1}
C {devices/lab_pin.sym} 2020 1110 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 1080 0 0 {name=l152 lab=vss}
T {p1d drivers, 11/40 final stage, 0.6 pF edges near 0.3 ns at ss_cold (316 ps drawn)} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M39 L=0.15 W=1.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l154 lab=g1d}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l155 lab=p1d_h1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 120 0 0 {name=M40 L=0.15 W=0.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l157 lab=p1d_h1}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l158 lab=g1d}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=M41 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l162 lab=p1d_h1}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l163 lab=p1d_h2}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=M42 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l165 lab=p1d_h2}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l166 lab=p1d_h1}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=M43 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l170 lab=p1d_h2}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l171 lab=p1d}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M44 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l173 lab=p1d}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l174 lab=p1d_h2}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 720 0 0 {name=M45 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l178 lab=g1d}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l179 lab=p1d_l1}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 840 0 0 {name=M46 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l181 lab=p1d_l1}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l182 lab=g1d}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 960 0 0 {name=M47 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l186 lab=p1d_l1}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l187 lab=p1d_b}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1080 0 0 {name=M48 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l189 lab=p1d_b}
C {devices/lab_pin.sym} 2380 1080 0 0 {name=l190 lab=p1d_l1}
C {devices/lab_pin.sym} 2420 1110 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l192 lab=vss}
T {phase 2 set gate, opens only once p1d and p1d_b are off} 2760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l194 lab=p1d}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l195 lab=fb2}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l197 lab=fb2}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l198 lab=p1d}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 240 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 210 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l202 lab=ck2}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l203 lab=set2_b}
C {devices/lab_pin.sym} 2820 240 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l206 lab=p1d_b}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l207 lab=set2_b}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l210 lab=fb2}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l211 lab=set2_b}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M54 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l213 lab=set2_b}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l214 lab=ck2}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l215 lab=set2_s1}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 720 0 0 {name=M55 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 0 {name=l217 lab=set2_s1}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l218 lab=p1d_b}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l219 lab=set2_s2}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=M56 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 810 0 0 {name=l221 lab=set2_s2}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l222 lab=fb2}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2820 840 0 0 {name=l224 lab=vss}
T {phase 2 delay, L = 0.3 devices slow only the closing edge, the p2d lag reaches 0.3 ns at ff_hot only with the drawn wiring} 3160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l226 lab=set2_b}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l227 lab=dl2_1}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 120 0 0 {name=M58 L=0.3 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 90 0 0 {name=l229 lab=dl2_1}
C {devices/lab_pin.sym} 3180 120 0 0 {name=l230 lab=set2_b}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 240 0 0 {name=M59 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 210 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l234 lab=dl2_1}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l235 lab=dl2_2}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l237 lab=dl2_2}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l238 lab=dl2_1}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 480 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l242 lab=dl2_2}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l243 lab=on2}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M62 L=0.3 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l245 lab=on2}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l246 lab=dl2_2}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l248 lab=vss}
T {equal NAND2 gates so p2 and p2d rise together, p2 ends with the clock} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M63 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l250 lab=ck2}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l251 lab=g2}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=M64 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l254 lab=on2}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l255 lab=g2}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 240 0 0 {name=M65 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l257 lab=g2}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l258 lab=ck2}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l259 lab=g2_s1}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=M66 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l261 lab=g2_s1}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l262 lab=on2}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 3620 360 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 480 0 0 {name=M67 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l267 lab=g2d}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 600 0 0 {name=M68 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l270 lab=on2}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l271 lab=g2d}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 720 0 0 {name=M69 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 690 0 0 {name=l273 lab=g2d}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l275 lab=g2d_s1}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=M70 L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l277 lab=g2d_s1}
C {devices/lab_pin.sym} 3580 840 0 0 {name=l278 lab=on2}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 3620 840 0 0 {name=l280 lab=vss}
T {p2 drivers, 11/40 final stage, 0.6 pF edges near 0.3 ns at ss_cold (316 ps drawn)} 3960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M71 L=0.15 W=1.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l282 lab=g2}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l283 lab=p2_h1}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 120 0 0 {name=M72 L=0.15 W=0.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 90 0 0 {name=l285 lab=p2_h1}
C {devices/lab_pin.sym} 3980 120 0 0 {name=l286 lab=g2}
C {devices/lab_pin.sym} 4020 150 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 4020 120 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 240 0 0 {name=M73 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 210 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 3980 240 0 0 {name=l290 lab=p2_h1}
C {devices/lab_pin.sym} 4020 270 0 0 {name=l291 lab=p2_h2}
C {devices/lab_pin.sym} 4020 240 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 360 0 0 {name=M74 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 330 0 0 {name=l293 lab=p2_h2}
C {devices/lab_pin.sym} 3980 360 0 0 {name=l294 lab=p2_h1}
C {devices/lab_pin.sym} 4020 390 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 4020 360 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 480 0 0 {name=M75 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l298 lab=p2_h2}
C {devices/lab_pin.sym} 4020 510 0 0 {name=l299 lab=p2}
C {devices/lab_pin.sym} 4020 480 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M76 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 0 {name=l301 lab=p2}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l302 lab=p2_h2}
C {devices/lab_pin.sym} 4020 630 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 4020 600 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 720 0 0 {name=M77 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 690 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 3980 720 0 0 {name=l306 lab=g2}
C {devices/lab_pin.sym} 4020 750 0 0 {name=l307 lab=p2_l1}
C {devices/lab_pin.sym} 4020 720 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 840 0 0 {name=M78 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 810 0 0 {name=l309 lab=p2_l1}
C {devices/lab_pin.sym} 3980 840 0 0 {name=l310 lab=g2}
C {devices/lab_pin.sym} 4020 870 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 4020 840 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 960 0 0 {name=M79 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 930 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 3980 960 0 0 {name=l314 lab=p2_l1}
C {devices/lab_pin.sym} 4020 990 0 0 {name=l315 lab=p2_b}
C {devices/lab_pin.sym} 4020 960 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1080 0 0 {name=M80 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1050 0 0 {name=l317 lab=p2_b}
C {devices/lab_pin.sym} 3980 1080 0 0 {name=l318 lab=p2_l1}
C {devices/lab_pin.sym} 4020 1110 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 4020 1080 0 0 {name=l320 lab=vss}
T {p2d drivers, 11/40 final stage, 0.6 pF edges near 0.3 ns at ss_cold (316 ps drawn)} 4360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=M81 L=0.15 W=1.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l322 lab=g2d}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l323 lab=p2d_h1}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 120 0 0 {name=M82 L=0.15 W=0.8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 90 0 0 {name=l325 lab=p2d_h1}
C {devices/lab_pin.sym} 4380 120 0 0 {name=l326 lab=g2d}
C {devices/lab_pin.sym} 4420 150 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 4420 120 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 240 0 0 {name=M83 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 210 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 4380 240 0 0 {name=l330 lab=p2d_h1}
C {devices/lab_pin.sym} 4420 270 0 0 {name=l331 lab=p2d_h2}
C {devices/lab_pin.sym} 4420 240 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 360 0 0 {name=M84 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l333 lab=p2d_h2}
C {devices/lab_pin.sym} 4380 360 0 0 {name=l334 lab=p2d_h1}
C {devices/lab_pin.sym} 4420 390 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 4420 360 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 480 0 0 {name=M85 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 450 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 4380 480 0 0 {name=l338 lab=p2d_h2}
C {devices/lab_pin.sym} 4420 510 0 0 {name=l339 lab=p2d}
C {devices/lab_pin.sym} 4420 480 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=M86 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l341 lab=p2d}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l342 lab=p2d_h2}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 720 0 0 {name=M87 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 690 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 4380 720 0 0 {name=l346 lab=g2d}
C {devices/lab_pin.sym} 4420 750 0 0 {name=l347 lab=p2d_l1}
C {devices/lab_pin.sym} 4420 720 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 840 0 0 {name=M88 L=0.15 W=3.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 810 0 0 {name=l349 lab=p2d_l1}
C {devices/lab_pin.sym} 4380 840 0 0 {name=l350 lab=g2d}
C {devices/lab_pin.sym} 4420 870 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 4420 840 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 960 0 0 {name=M89 L=0.15 W=40 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 930 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 4380 960 0 0 {name=l354 lab=p2d_l1}
C {devices/lab_pin.sym} 4420 990 0 0 {name=l355 lab=p2d_b}
C {devices/lab_pin.sym} 4420 960 0 0 {name=l356 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1080 0 0 {name=M90 L=0.15 W=11 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1050 0 0 {name=l357 lab=p2d_b}
C {devices/lab_pin.sym} 4380 1080 0 0 {name=l358 lab=p2d_l1}
C {devices/lab_pin.sym} 4420 1110 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 4420 1080 0 0 {name=l360 lab=vss}
T {latch delay, 40 um res_high_po and 53 fF MIM for about 2 ns} 4760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 0 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l361 lab=p1d_h1}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l362 lab=lat_rc}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l363 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 120 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 90 0 0 {name=l364 lab=lat_rc}
C {devices/lab_pin.sym} 4800 150 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 240 0 0 {name=M91 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 210 0 0 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 4780 240 0 0 {name=l367 lab=lat_rc}
C {devices/lab_pin.sym} 4820 270 0 0 {name=l368 lab=lat_d1}
C {devices/lab_pin.sym} 4820 240 0 0 {name=l369 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 360 0 0 {name=M92 L=0.5 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 330 0 0 {name=l370 lab=lat_d1}
C {devices/lab_pin.sym} 4780 360 0 0 {name=l371 lab=lat_rc}
C {devices/lab_pin.sym} 4820 390 0 0 {name=l372 lab=vss}
C {devices/lab_pin.sym} 4820 360 0 0 {name=l373 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 480 0 0 {name=M93 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 450 0 0 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 4780 480 0 0 {name=l375 lab=lat_d1}
C {devices/lab_pin.sym} 4820 510 0 0 {name=l376 lab=lat_d2}
C {devices/lab_pin.sym} 4820 480 0 0 {name=l377 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=M94 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 570 0 0 {name=l378 lab=lat_d2}
C {devices/lab_pin.sym} 4780 600 0 0 {name=l379 lab=lat_d1}
C {devices/lab_pin.sym} 4820 630 0 0 {name=l380 lab=vss}
C {devices/lab_pin.sym} 4820 600 0 0 {name=l381 lab=vss}
T {latch gate and driver for 50 fF, falls with the clock} 5160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=M95 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l383 lab=ck1}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l384 lab=lat_g}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l385 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5200 120 0 0 {name=M96 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 90 0 0 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 5180 120 0 0 {name=l387 lab=lat_d2}
C {devices/lab_pin.sym} 5220 150 0 0 {name=l388 lab=lat_g}
C {devices/lab_pin.sym} 5220 120 0 0 {name=l389 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 240 0 0 {name=M97 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 210 0 0 {name=l390 lab=lat_g}
C {devices/lab_pin.sym} 5180 240 0 0 {name=l391 lab=ck1}
C {devices/lab_pin.sym} 5220 270 0 0 {name=l392 lab=lat_g_s1}
C {devices/lab_pin.sym} 5220 240 0 0 {name=l393 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 360 0 0 {name=M98 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 330 0 0 {name=l394 lab=lat_g_s1}
C {devices/lab_pin.sym} 5180 360 0 0 {name=l395 lab=lat_d2}
C {devices/lab_pin.sym} 5220 390 0 0 {name=l396 lab=vss}
C {devices/lab_pin.sym} 5220 360 0 0 {name=l397 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5200 480 0 0 {name=M99 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 450 0 0 {name=l398 lab=vdd}
C {devices/lab_pin.sym} 5180 480 0 0 {name=l399 lab=lat_g}
C {devices/lab_pin.sym} 5220 510 0 0 {name=l400 lab=latch}
C {devices/lab_pin.sym} 5220 480 0 0 {name=l401 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=M100 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l402 lab=latch}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l403 lab=lat_g}
C {devices/lab_pin.sym} 5220 630 0 0 {name=l404 lab=vss}
C {devices/lab_pin.sym} 5220 600 0 0 {name=l405 lab=vss}
