v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_ota1: low-noise folded-cascode Miller amplifier of integrator1} -400 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -230 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -200 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 -170 0 0 {name=p8 lab=ibias}
T {reference diode, 20 uA pulled out of ibias, 4 fingers, L = 2 as every mirror} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M0 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {20 uA into the sink bias diode, fast to charge the long sinks} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {sink bias diode, same current density as the sinks} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=6 W=7.14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {10 uA for the nmos cascode bias} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {narrow diode sets the folding nodes near 0.41 V} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=4 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vcn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {10 uA for the pmos cascode bias} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=6 W=3.57 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vcp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {narrow diode leaves 0.29 V on the top sources at ss_cold} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=vcp}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
T {240 uA tail, 6 x 8 fingers of 10 um, sets slew with Cc} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=M7 L=2 W=80 nf=8 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 220 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 420 250 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 420 220 0 0 {name=l32 lab=vdd}
T {220 um2 lvt input, 2 x 11 fingers, flicker area at half the old summing-node load} 840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 220 0 0 {name=M8 L=1 W=110 nf=11 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 780 220 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 820 250 0 0 {name=l35 lab=fold1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l36 lab=vdd}
T {matched input device} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 220 0 0 {name=M9 L=1 W=110 nf=11 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l39 lab=fold2}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l40 lab=vdd}
T {fixed sink near 213 uA, 6 fingers of 12.77 um, L = 6 for low gm, width centres the common-mode pair at tt} 1640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M10 L=6 W=76.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l41 lab=fold1}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l44 lab=vss}
T {fixed sink} 2040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M11 L=6 W=76.6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l45 lab=fold2}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l48 lab=vss}
T {common-mode controlled sink near 30 uA, 3/4 of M30 for range, L = 2 for low flicker into the folding nodes} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M12 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=fold1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=vcmfb}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {common-mode controlled sink} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M13 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l53 lab=fold2}
C {devices/lab_pin.sym} 380 440 0 0 {name=l54 lab=vcmfb}
C {devices/lab_pin.sym} 420 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 440 0 0 {name=l56 lab=vss}
T {nmos cascode, 2 fingers} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=M14 L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=l57 lab=x1}
C {devices/lab_pin.sym} 780 440 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 820 470 0 0 {name=l59 lab=fold1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l60 lab=vss}
T {nmos cascode} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=M15 L=0.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l61 lab=x2}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l62 lab=vcn}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l63 lab=fold2}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l64 lab=vss}
T {pmos cascode, 4 fingers} 1640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 440 0 0 {name=M16 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l65 lab=top1}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l66 lab=vcp}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l67 lab=x1}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l68 lab=vdd}
T {pmos cascode} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 440 0 0 {name=M17 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 410 0 0 {name=l69 lab=top2}
C {devices/lab_pin.sym} 1980 440 0 0 {name=l70 lab=vcp}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l71 lab=x2}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l72 lab=vdd}
T {120 uA top source, half the tail for slewing, 5 x 5 fingers} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=M18 L=2 W=50 nf=5 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 lab=top1}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
T {240 uA top source} 440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=M19 L=2 W=50 nf=5 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 660 0 0 {name=l78 lab=ibias}
C {devices/lab_pin.sym} 420 690 0 0 {name=l79 lab=top2}
C {devices/lab_pin.sym} 420 660 0 0 {name=l80 lab=vdd}
T {output driver, 8 fingers of 10 um, gm near 2.7 mS} 840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M20 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 780 660 0 0 {name=l82 lab=x1}
C {devices/lab_pin.sym} 820 690 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 660 0 0 {name=l84 lab=vss}
T {output driver} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=M21 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l86 lab=x2}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l88 lab=vss}
T {output source 320 uA, 8 x 8 fingers, L = 2 as M0 so the ratio holds at every corner; the rising output slews on it, which set the phase-2 settling at ss_cold} 1640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 660 0 0 {name=M22 L=2 W=80 nf=8 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l92 lab=vdd}
T {output source} 2040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=M23 L=2 W=80 nf=8 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 2020 690 0 0 {name=l95 lab=outn}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l96 lab=vdd}
T {40 uA tail of the common-mode pair} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M24 L=6 W=14.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 lab=common}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
T {common-mode pair, lvt and wide for tail headroom} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 880 0 0 {name=M25 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l101 lab=pa}
C {devices/lab_pin.sym} 380 880 0 0 {name=l102 lab=sense}
C {devices/lab_pin.sym} 420 910 0 0 {name=l103 lab=common}
C {devices/lab_pin.sym} 420 880 0 0 {name=l104 lab=vss}
T {common-mode pair, reference side} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 880 0 0 {name=M26 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 0 {name=l105 lab=pb}
C {devices/lab_pin.sym} 780 880 0 0 {name=l106 lab=vcm}
C {devices/lab_pin.sym} 820 910 0 0 {name=l107 lab=common}
C {devices/lab_pin.sym} 820 880 0 0 {name=l108 lab=vss}
T {load that balances the pair} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 880 0 0 {name=M27 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l110 lab=pa}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l111 lab=pa}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l112 lab=vdd}
T {load of the reference side} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 880 0 0 {name=M28 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l114 lab=pb}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l115 lab=pb}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l116 lab=vdd}
T {twice the reference-side current into the sink diode} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=M29 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l119 lab=vcmfb}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l120 lab=vdd}
T {sink diode at the length of the controlled sinks} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M30 L=2 W=10.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l121 lab=vcmfb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=vcmfb}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l124 lab=vss}
T {common-mode sense, about 50 kohm} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l126 lab=sense}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l127 lab=vss}
T {common-mode sense} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l128 lab=outn}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l129 lab=sense}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l130 lab=vss}
T {nulling resistor near 600 ohm: longer lowers the Miller zero until the phase-1 loop gain above it levels off near unity at ss_cold, shorter costs margin at ff_hot; 2.85 um is a width the kit draws} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1100 0 0 {name=R3 W=2.85 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l131 lab=zero1}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l132 lab=x1}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l133 lab=vss}
T {nulling resistor} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=R4 W=2.85 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l134 lab=zero2}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l135 lab=x2}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l136 lab=vss}
T {Cc 1.6 pF sets slew with the top source, and the folded thermal noise} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l137 lab=outp}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l138 lab=zero1}
T {Cc} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l139 lab=outn}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l140 lab=zero2}
T {210 fF bypass of the sense resistor, so the drawn sense node costs no common-mode margin} 440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1320 0 0 {name=C3 model=cap_mim_m3_1 W=20.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1290 0 0 {name=l141 lab=outp}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l142 lab=sense}
T {bypass} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1320 0 0 {name=C4 model=cap_mim_m3_1 W=20.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l143 lab=outn}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l144 lab=sense}
T {start-up detector load, near 1 uA} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M31 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l147 lab=kick_sense}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l148 lab=vdd}
T {detector at the sink length, releases about 0.15 V below vbn} 440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=M32 L=6 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l149 lab=kick_sense}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l150 lab=vbn}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 420 1540 0 0 {name=l152 lab=vss}
T {start-up inverters} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1540 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1510 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l154 lab=kick_sense}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l155 lab=kick_b}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l156 lab=vdd}
T {start-up inverters} 1240 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=M34 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1510 0 0 {name=l157 lab=kick_b}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l158 lab=kick_sense}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1220 1540 0 0 {name=l160 lab=vss}
T {start-up inverters} 1640 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1540 0 0 {name=M35 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1510 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l162 lab=kick_b}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l163 lab=kick}
C {devices/lab_pin.sym} 1620 1540 0 0 {name=l164 lab=vdd}
T {start-up inverters} 2040 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1540 0 0 {name=M36 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1510 0 0 {name=l165 lab=kick}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l166 lab=kick_b}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2020 1540 0 0 {name=l168 lab=vss}
T {charges the sink gates while vbn is low} 40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l170 lab=kick_b}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l171 lab=vbn}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l172 lab=vdd}
T {pulls the mirror gates down at start-up} 440 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=M38 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l173 lab=ibias}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l174 lab=kick}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l176 lab=vss}
T {pulls the pmos cascode bias down at start-up} 840 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=M39 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l177 lab=vcp}
C {devices/lab_pin.sym} 780 1760 0 0 {name=l178 lab=kick}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l180 lab=vss}
