v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_bias: mirrors of the bench current and vcmi} -400 -360 0 0 0.4 0.4 {}
T {10 uA in, 20 uA to each ota, vcmi near 0.29 V from a follower} -400 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -170 0 0 {name=p4 lab=ibias1}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=ibias2}
C {devices/opin.sym} -400 -110 0 0 {name=p6 lab=vcmi}
T {input diode, one 10 uA unit, long L so the outputs track it over the ota pin swing} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
T {ibias1, two units sink 20 uA from the ota diode} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l5 lab=ibias1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l9 lab=ibias1}
C {devices/lab_pin.sym} 780 120 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 820 150 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l12 lab=vss}
T {ibias2, two units sink 20 uA from the ota diode} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ibias2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=M5 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l17 lab=ibias2}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l20 lab=vss}
T {vcmi branch, one unit turned up by a wide lvt pmos mirror so the nmos stays saturated at 1.62 V} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vcm_p}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=M7 L=4 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l26 lab=vcm_p}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l27 lab=vcm_p}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=M8 L=4 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l30 lab=vcm_p}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l31 lab=vcmg}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l32 lab=vdd}
T {vcmi reference, 10 uA through about 28 kohm, low so that the summing nodes keep inside the input range for an input common mode of vcm +/- 0.25 V} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=1 L=86 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l33 lab=vcmr}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 120 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 90 0 0 {name=l36 lab=vcmr}
C {devices/lab_pin.sym} 2000 150 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 240 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 210 0 0 {name=l38 lab=vcmi}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l39 lab=vss}
T {replica diode, sets the follower gate one Vgs above the reference} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=1 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l40 lab=vcmg}
C {devices/lab_pin.sym} -20 400 0 0 {name=l41 lab=vcmg}
C {devices/lab_pin.sym} 20 430 0 0 {name=l42 lab=vcmr}
C {devices/lab_pin.sym} 20 400 0 0 {name=l43 lab=vss}
T {vcmi follower, near 1 kohm out so top-plate resets cannot drag vcmi} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=1 W=60 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l45 lab=vcmg}
C {devices/lab_pin.sym} 420 430 0 0 {name=l46 lab=vcmi}
C {devices/lab_pin.sym} 420 400 0 0 {name=l47 lab=vss}
T {60 uA follower sink, six units, matches the replica density; near the edge of saturation at vcmi, 51 to 68 uA at ff_hot to ss_cold} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M11 L=4 W=12 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l48 lab=vcmi}
C {devices/lab_pin.sym} 780 400 0 0 {name=l49 lab=ibias}
C {devices/lab_pin.sym} 820 430 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l51 lab=vss}
