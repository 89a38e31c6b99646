v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_dac_logic: three-level DAC decode} -400 -360 0 0 0.4 0.4 {}
T {gated by p2d, zero code alternates between split halves} -400 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -170 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=p2d}
C {devices/opin.sym} -400 -110 0 0 {name=p6 lab=dac_p}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=dac_p_b}
C {devices/opin.sym} -400 -50 0 0 {name=p8 lab=dac_n}
C {devices/opin.sym} -400 -20 0 0 {name=p9 lab=dac_n_b}
C {devices/opin.sym} -400 10 0 0 {name=p10 lab=dac_za}
C {devices/opin.sym} -400 40 0 0 {name=p11 lab=dac_za_b}
C {devices/opin.sym} -400 70 0 0 {name=p12 lab=dac_zb}
C {devices/opin.sym} -400 100 0 0 {name=p13 lab=dac_zb_b}
T {input inverters and local p2d complement, minimum size} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=up}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=up_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l5 lab=up_b}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=up}
C {devices/lab_pin.sym} 420 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 420 270 0 0 {name=l11 lab=dn_b}
C {devices/lab_pin.sym} 420 240 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l13 lab=dn_b}
C {devices/lab_pin.sym} 380 360 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 420 390 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 360 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M5 L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 lab=p2d}
C {devices/lab_pin.sym} 420 510 0 0 {name=l19 lab=ck_b}
C {devices/lab_pin.sym} 420 480 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l21 lab=ck_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l22 lab=p2d}
C {devices/lab_pin.sym} 420 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l24 lab=vss}
T {zero code, vz = up xnor dn} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=up}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=xz_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 120 0 0 {name=l30 lab=dn}
C {devices/lab_pin.sym} 820 150 0 0 {name=l31 lab=xz_p}
C {devices/lab_pin.sym} 820 120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l33 lab=xz_p}
C {devices/lab_pin.sym} 780 240 0 0 {name=l34 lab=up_b}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=zero_b}
C {devices/lab_pin.sym} 820 240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l37 lab=xz_p}
C {devices/lab_pin.sym} 780 360 0 0 {name=l38 lab=dn_b}
C {devices/lab_pin.sym} 820 390 0 0 {name=l39 lab=zero_b}
C {devices/lab_pin.sym} 820 360 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l41 lab=zero_b}
C {devices/lab_pin.sym} 780 480 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 820 510 0 0 {name=l43 lab=xz_n1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 lab=xz_n1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=dn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l49 lab=zero_b}
C {devices/lab_pin.sym} 780 720 0 0 {name=l50 lab=up_b}
C {devices/lab_pin.sym} 820 750 0 0 {name=l51 lab=xz_n2}
C {devices/lab_pin.sym} 820 720 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 840 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 0 {name=l53 lab=xz_n2}
C {devices/lab_pin.sym} 780 840 0 0 {name=l54 lab=dn_b}
C {devices/lab_pin.sym} 820 870 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 840 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 960 0 0 {name=l58 lab=zero_b}
C {devices/lab_pin.sym} 820 990 0 0 {name=l59 lab=zero}
C {devices/lab_pin.sym} 820 960 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1080 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l61 lab=zero}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l62 lab=zero_b}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l64 lab=vss}
T {toggle input, d = tog xor zero} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=tog}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=xd_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l70 lab=zero}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l71 lab=xd_p}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l73 lab=xd_p}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l74 lab=tog_b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l75 lab=d}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l77 lab=xd_p}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l78 lab=zero_b}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l79 lab=d}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l81 lab=d}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l82 lab=tog}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l83 lab=xd_n1}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 lab=xd_n1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 lab=zero}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l89 lab=d}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l90 lab=tog_b}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l91 lab=xd_n2}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l93 lab=xd_n2}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l94 lab=zero_b}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l96 lab=vss}
T {master latch, open while p2d is high, weak long-L keeper so power-up resolves} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l97 lab=d}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l98 lab=p2d}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l99 lab=master}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 120 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l101 lab=d}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l102 lab=ck_b}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l103 lab=master}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l106 lab=master}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l107 lab=master_b}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l109 lab=master_b}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l110 lab=master}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=M29 L=1 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l114 lab=master_b}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l115 lab=master_k}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M30 L=1 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l117 lab=master_k}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=master_b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l121 lab=master_k}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l122 lab=ck_b}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l123 lab=master}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 840 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l125 lab=master_k}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l126 lab=p2d}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l127 lab=master}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l128 lab=vdd}
T {slave latch, open while p2d is low, so tog changes once as p2d falls} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l129 lab=master_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l130 lab=ck_b}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l131 lab=tog_b}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l133 lab=master_b}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l134 lab=p2d}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l135 lab=tog_b}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 240 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l138 lab=tog_b}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l139 lab=tog}
C {devices/lab_pin.sym} 2020 240 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l141 lab=tog}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l142 lab=tog_b}
C {devices/lab_pin.sym} 2020 390 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=M37 L=1 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l146 lab=tog}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l147 lab=slave_k}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l149 lab=slave_k}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l150 lab=tog}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 720 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l153 lab=slave_k}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l154 lab=p2d}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l155 lab=tog_b}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 840 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l157 lab=slave_k}
C {devices/lab_pin.sym} 1980 840 0 0 {name=l158 lab=ck_b}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l159 lab=tog_b}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l160 lab=vdd}
T {dac_p decode and drivers for about 0.2 pF of tgate gates} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l162 lab=up}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l163 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 120 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l166 lab=dn_b}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l167 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 240 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l170 lab=p2d}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l171 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l173 lab=dac_p_g}
C {devices/lab_pin.sym} 2380 360 0 0 {name=l174 lab=up}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l175 lab=dac_p_g_s1}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l177 lab=dac_p_g_s1}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l178 lab=dn_b}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l179 lab=dac_p_g_s2}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l181 lab=dac_p_g_s2}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l182 lab=p2d}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 720 0 0 {name=M47 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l186 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l187 lab=dac_p}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 840 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 810 0 0 {name=l189 lab=dac_p}
C {devices/lab_pin.sym} 2380 840 0 0 {name=l190 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2420 840 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 960 0 0 {name=M49 L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l194 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l195 lab=dac_p_h}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1080 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l197 lab=dac_p_h}
C {devices/lab_pin.sym} 2380 1080 0 0 {name=l198 lab=dac_p_g}
C {devices/lab_pin.sym} 2420 1110 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M51 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l202 lab=dac_p_h}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l203 lab=dac_p_b}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1320 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1290 0 0 {name=l205 lab=dac_p_b}
C {devices/lab_pin.sym} 2380 1320 0 0 {name=l206 lab=dac_p_h}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l208 lab=vss}
T {dac_n decode and drivers for about 0.2 pF of tgate gates} 2760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l210 lab=dn}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l211 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 120 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 90 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l214 lab=up_b}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l215 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 240 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 210 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l218 lab=p2d}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l219 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 240 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l221 lab=dac_n_g}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l222 lab=dn}
C {devices/lab_pin.sym} 2820 390 0 0 {name=l223 lab=dac_n_g_s1}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l225 lab=dac_n_g_s1}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l226 lab=up_b}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l227 lab=dac_n_g_s2}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l229 lab=dac_n_g_s2}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l230 lab=p2d}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 720 0 0 {name=M59 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l234 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l235 lab=dac_n}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 810 0 0 {name=l237 lab=dac_n}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l238 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2820 840 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 960 0 0 {name=M61 L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l242 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 990 0 0 {name=l243 lab=dac_n_h}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1080 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1050 0 0 {name=l245 lab=dac_n_h}
C {devices/lab_pin.sym} 2780 1080 0 0 {name=l246 lab=dac_n_g}
C {devices/lab_pin.sym} 2820 1110 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2820 1080 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=M63 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l250 lab=dac_n_h}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l251 lab=dac_n_b}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1320 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1290 0 0 {name=l253 lab=dac_n_b}
C {devices/lab_pin.sym} 2780 1320 0 0 {name=l254 lab=dac_n_h}
C {devices/lab_pin.sym} 2820 1350 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2820 1320 0 0 {name=l256 lab=vss}
T {dac_za decode and drivers for about 0.2 pF of tgate gates} 3160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l258 lab=zero}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l259 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 120 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 90 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 3180 120 0 0 {name=l262 lab=tog_b}
C {devices/lab_pin.sym} 3220 150 0 0 {name=l263 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 120 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 240 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 210 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l266 lab=p2d}
C {devices/lab_pin.sym} 3220 270 0 0 {name=l267 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 240 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 360 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l269 lab=dac_za_g}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l270 lab=zero}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l271 lab=dac_za_g_s1}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 480 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l273 lab=dac_za_g_s1}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l274 lab=tog_b}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l275 lab=dac_za_g_s2}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l277 lab=dac_za_g_s2}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l278 lab=p2d}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 720 0 0 {name=M71 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 690 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l282 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l283 lab=dac_za}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 840 0 0 {name=M72 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 810 0 0 {name=l285 lab=dac_za}
C {devices/lab_pin.sym} 3180 840 0 0 {name=l286 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 870 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 3220 840 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 960 0 0 {name=M73 L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l290 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 990 0 0 {name=l291 lab=dac_za_h}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1080 0 0 {name=M74 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1050 0 0 {name=l293 lab=dac_za_h}
C {devices/lab_pin.sym} 3180 1080 0 0 {name=l294 lab=dac_za_g}
C {devices/lab_pin.sym} 3220 1110 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 3220 1080 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=M75 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l298 lab=dac_za_h}
C {devices/lab_pin.sym} 3220 1230 0 0 {name=l299 lab=dac_za_b}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1320 0 0 {name=M76 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1290 0 0 {name=l301 lab=dac_za_b}
C {devices/lab_pin.sym} 3180 1320 0 0 {name=l302 lab=dac_za_h}
C {devices/lab_pin.sym} 3220 1350 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 3220 1320 0 0 {name=l304 lab=vss}
T {dac_zb decode and drivers for about 0.2 pF of tgate gates} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l306 lab=zero}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l307 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l310 lab=tog}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l311 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 240 0 0 {name=M79 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 210 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 3580 240 0 0 {name=l314 lab=p2d}
C {devices/lab_pin.sym} 3620 270 0 0 {name=l315 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 240 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 360 0 0 {name=M80 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l317 lab=dac_zb_g}
C {devices/lab_pin.sym} 3580 360 0 0 {name=l318 lab=zero}
C {devices/lab_pin.sym} 3620 390 0 0 {name=l319 lab=dac_zb_g_s1}
C {devices/lab_pin.sym} 3620 360 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 480 0 0 {name=M81 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l321 lab=dac_zb_g_s1}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l322 lab=tog}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l323 lab=dac_zb_g_s2}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M82 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=l325 lab=dac_zb_g_s2}
C {devices/lab_pin.sym} 3580 600 0 0 {name=l326 lab=p2d}
C {devices/lab_pin.sym} 3620 630 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 3620 600 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 720 0 0 {name=M83 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 690 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 3580 720 0 0 {name=l330 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 750 0 0 {name=l331 lab=dac_zb}
C {devices/lab_pin.sym} 3620 720 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 840 0 0 {name=M84 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 810 0 0 {name=l333 lab=dac_zb}
C {devices/lab_pin.sym} 3580 840 0 0 {name=l334 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 870 0 0 {name=l335 lab=vss}
C {devices/lab_pin.sym} 3620 840 0 0 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 960 0 0 {name=M85 L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l338 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l339 lab=dac_zb_h}
C {devices/lab_pin.sym} 3620 960 0 0 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1080 0 0 {name=M86 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1050 0 0 {name=l341 lab=dac_zb_h}
C {devices/lab_pin.sym} 3580 1080 0 0 {name=l342 lab=dac_zb_g}
C {devices/lab_pin.sym} 3620 1110 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 3620 1080 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=M87 L=0.15 W=5 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=l346 lab=dac_zb_h}
C {devices/lab_pin.sym} 3620 1230 0 0 {name=l347 lab=dac_zb_b}
C {devices/lab_pin.sym} 3620 1200 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1320 0 0 {name=M88 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1290 0 0 {name=l349 lab=dac_zb_b}
C {devices/lab_pin.sym} 3580 1320 0 0 {name=l350 lab=dac_zb_h}
C {devices/lab_pin.sym} 3620 1350 0 0 {name=l351 lab=vss}
C {devices/lab_pin.sym} 3620 1320 0 0 {name=l352 lab=vss}
