v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_comparator: double-tail latch and SR latch} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -270 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=latch}
C {devices/opin.sym} -400 -210 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=qb}
T {input pair, W*L >= 4 um2 for offset} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=fp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l2 lab=tail1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input pair, W*L >= 4 um2 for offset} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=fn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l6 lab=tail1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {preamp tail, long and narrow so fp and fn fall over about 1 ns while the latch stage is already on} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=tail1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l11 lab=latch}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {precharge, small to keep fp light} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l14 lab=fp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=latch}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 lab=vdd}
T {precharge, small to keep fn light} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l18 lab=fn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=latch}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {wide, holds the outputs until the preamp has gain} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M6 L=0.3 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 820 430 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l23 lab=fp}
C {devices/lab_pin.sym} 820 400 0 0 {name=l24 lab=vss}
T {wide, holds the outputs until the preamp has gain} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M7 L=0.3 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l27 lab=fn}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l28 lab=vss}
T {cross-coupled pair, minimum length for speed} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} 820 600 0 0 {name=l32 lab=vss}
T {cross-coupled pair, minimum length for speed} 1240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l36 lab=vss}
T {cross-coupled pair, twice the nmos width} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l37 lab=tail2}
C {devices/lab_pin.sym} 820 230 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 820 200 0 0 {name=l40 lab=vdd}
T {cross-coupled pair, twice the nmos width} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=tail2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
T {latch tail, wide for a fast pull-up} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l46 lab=tail2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l47 lab=latch_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 lab=vdd}
T {clock inverter, weak pull-up and strong pull-down so latch_b falls before the preamp starts} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l50 lab=latch_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l51 lab=latch}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd}
T {clock inverter, strong pull-down so the latch tail is on early} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l53 lab=latch_b}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l55 lab=latch}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l56 lab=vss}
T {strong pull-up, so a common level on outp and outn up to about 0.55 vdd leaves the latch as it was} 440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 420 830 0 0 {name=l122 lab=set_b}
C {devices/lab_pin.sym} 420 800 0 0 {name=l123 lab=vdd}
T {strong pull-up, so a common level on outp and outn up to about 0.55 vdd leaves the latch as it was} 440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l124 lab=set_b}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l127 lab=vss}
T {strong pull-up, so a common level on outp and outn up to about 0.55 vdd leaves the latch as it was} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l129 lab=outn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l130 lab=reset_b}
C {devices/lab_pin.sym} 820 800 0 0 {name=l131 lab=vdd}
T {strong pull-up, so a common level on outp and outn up to about 0.55 vdd leaves the latch as it was} 840 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l132 lab=reset_b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l133 lab=outn}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l135 lab=vss}
T {NAND latch, no ratioed fight} 440 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l137 lab=set_b}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l138 lab=hold_n}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l139 lab=vdd}
T {NAND latch, no ratioed fight} 440 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l141 lab=hold_p}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l142 lab=hold_n}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l143 lab=vdd}
T {NAND latch, no ratioed fight} 440 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l144 lab=hold_n}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l145 lab=set_b}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l146 lab=stack_n}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l147 lab=vss}
T {NAND latch, no ratioed fight} 440 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l148 lab=stack_n}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l149 lab=hold_p}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l151 lab=vss}
T {NAND latch, no ratioed fight} 840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l153 lab=reset_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l154 lab=hold_p}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l155 lab=vdd}
T {NAND latch, no ratioed fight} 840 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l157 lab=hold_n}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l158 lab=hold_p}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l159 lab=vdd}
T {NAND latch, no ratioed fight} 840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l160 lab=hold_p}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l161 lab=reset_b}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l162 lab=stack_p}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l163 lab=vss}
T {NAND latch, no ratioed fight} 840 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l164 lab=stack_p}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l165 lab=hold_n}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l167 lab=vss}
T {output buffer for the decoder load} 440 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l169 lab=hold_p}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l170 lab=q}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l171 lab=vdd}
T {output buffer for the decoder load} 440 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l172 lab=q}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l173 lab=hold_p}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l175 lab=vss}
T {output buffer for the decoder load} 840 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l177 lab=hold_n}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l178 lab=qb}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l179 lab=vdd}
T {output buffer for the decoder load} 840 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l180 lab=qb}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l181 lab=hold_n}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l183 lab=vss}
