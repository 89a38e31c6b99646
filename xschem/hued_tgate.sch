v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hued_tgate: lvt transmission gate, one unit} -200 -260 0 0 0.4 0.4 {}
T {unit size; wider switches repeat the instance} -200 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 -10 0 0 {name=p6 lab=en_b}
T {minimum-length lvt nmos for the low end, W = 3 to cut the worst on-resistance near 0.85 V at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
T {lvt pmos at its minimum length for the high end, W = 4 for 6.6 kohm worst per unit at ss_cold} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 180 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 20 210 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 180 0 0 {name=l8 lab=vdd}
