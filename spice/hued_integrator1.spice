* =============================================================================
* integrator1.spice : first integrator, split-cap three-level DAC
* =============================================================================
*
* Per side Cs1 = 2 x 0.75 pF halves and Ci1 = 3 pF, so a1 = 1/2. Both halves
* sample u in phase 1 and move to the DAC level in phase 2. For v = 0 one half
* goes to vrefp and the other to vrefn, and dac_za or dac_zb picks which. The
* amplifier is hued_ota1, the low-noise variant, because its noise enters the
* loop unshaped.

.subckt hued_integrator1 vdd vss inp inn x1p x1n vrefp vrefn vcm vcmi ibias
+ p1 p1_b p1d p1d_b p2 p2_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b

* The positive-side network sums at the inverting input, whose output is x1p.
xota vdd vss sumn sump x1p x1n vcm ibias hued_ota1
xnet vdd vss inp inn sump sumn x1p x1n vrefp vrefn vcmi
+ p1 p1_b p1d p1d_b p2 p2_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator1_network

* Joining wires, estimated. The network abuts the amplifier's left edge with
* its bottom 76 um above the amplifier's, so its summing-node ports meet the
* amplifier's inputs within 2 um. The outputs then run about 75 um in metal4
* down to the amplifier's output pins, near 0.1 fF/um with fringe.
cw_sump sump vss 0.5f
cw_sumn sumn vss 0.5f
cw_x1p  x1p  vss 8f
cw_x1n  x1n  vss 8f

.ends hued_integrator1

* =============================================================================
* Capacitors and switches around the amplifier
* =============================================================================
* The loop benches open the loop between this network and its amplifier.
* Every capacitor is a number of 125 fF MIM units, each a 7.76 um square as
* drawn and extracted in layout/integrator1_network.tcl. The extracted
* netlist adds the wiring loads.

.subckt hued_integrator1_network vdd vss inp inn sump sumn x1p x1n vrefp vrefn vcmi
+ p1 p1_b p1d p1d_b p2 p2_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------
* sampling caps and integrating cap
xcs_pa top_p bot_pa sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=6 m=6
xcs_pb top_p bot_pb sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=6 m=6
xci_p  sump  x1p    sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=24 m=24

* Input switches, four units a half. At ss_cold a unit passes mid-rail with
* about 6.7 kohm, and with two units a half the sampled input kept about
* 1e-3 of the previous DAC level, through a time constant that moves with
* the level.
xin_pa1 vdd vss inp bot_pa p1d p1d_b hued_tgate
xin_pa2 vdd vss inp bot_pa p1d p1d_b hued_tgate
xin_pa3 vdd vss inp bot_pa p1d p1d_b hued_tgate
xin_pa4 vdd vss inp bot_pa p1d p1d_b hued_tgate
xin_pb1 vdd vss inp bot_pb p1d p1d_b hued_tgate
xin_pb2 vdd vss inp bot_pb p1d p1d_b hued_tgate
xin_pb3 vdd vss inp bot_pb p1d p1d_b hued_tgate
xin_pb4 vdd vss inp bot_pb p1d p1d_b hued_tgate

* DAC switches
xdac_pa1 vdd vss vrefp bot_pa dac_p  dac_p_b  hued_tgate
xdac_pa2 vdd vss vrefp bot_pa dac_za dac_za_b hued_tgate
xdac_pa3 vdd vss vrefn bot_pa dac_n  dac_n_b  hued_tgate
xdac_pa4 vdd vss vrefn bot_pa dac_zb dac_zb_b hued_tgate
xdac_pb1 vdd vss vrefp bot_pb dac_p  dac_p_b  hued_tgate
xdac_pb2 vdd vss vrefp bot_pb dac_zb dac_zb_b hued_tgate
xdac_pb3 vdd vss vrefn bot_pb dac_n  dac_n_b  hued_tgate
xdac_pb4 vdd vss vrefn bot_pb dac_za dac_za_b hued_tgate

* The NMOS of a vrefp switch has only 0.4 V of gate drive, so each vrefp
* switch gets 8 um more PMOS (12 um in all). Both reference paths then settle
* alike, and a code step moves the summing nodes differentially, without the
* common-mode dip that made the amplifier's settling depend on the code.
xdac_pa1w vrefp dac_p_b  bot_pa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_pa2w vrefp dac_za_b bot_pa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_pb1w vrefp dac_p_b  bot_pb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_pb2w vrefp dac_zb_b bot_pb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* top plate switches, two units each
xtop_p1 vdd vss top_p vcmi p1 p1_b hued_tgate
xtop_p2 vdd vss top_p vcmi p1 p1_b hued_tgate
xtop_p3 vdd vss top_p sump p2 p2_b hued_tgate
xtop_p4 vdd vss top_p sump p2 p2_b hued_tgate

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------
* sampling caps and integrating cap
xcs_na top_n bot_na sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=6 m=6
xcs_nb top_n bot_nb sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=6 m=6
xci_n  sumn  x1n    sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=24 m=24

* input switches, four units a half
xin_na1 vdd vss inn bot_na p1d p1d_b hued_tgate
xin_na2 vdd vss inn bot_na p1d p1d_b hued_tgate
xin_na3 vdd vss inn bot_na p1d p1d_b hued_tgate
xin_na4 vdd vss inn bot_na p1d p1d_b hued_tgate
xin_nb1 vdd vss inn bot_nb p1d p1d_b hued_tgate
xin_nb2 vdd vss inn bot_nb p1d p1d_b hued_tgate
xin_nb3 vdd vss inn bot_nb p1d p1d_b hued_tgate
xin_nb4 vdd vss inn bot_nb p1d p1d_b hued_tgate

* DAC switches, mirror of the positive side
xdac_na1 vdd vss vrefn bot_na dac_p  dac_p_b  hued_tgate
xdac_na2 vdd vss vrefn bot_na dac_za dac_za_b hued_tgate
xdac_na3 vdd vss vrefp bot_na dac_n  dac_n_b  hued_tgate
xdac_na4 vdd vss vrefp bot_na dac_zb dac_zb_b hued_tgate
xdac_nb1 vdd vss vrefn bot_nb dac_p  dac_p_b  hued_tgate
xdac_nb2 vdd vss vrefn bot_nb dac_zb dac_zb_b hued_tgate
xdac_nb3 vdd vss vrefp bot_nb dac_n  dac_n_b  hued_tgate
xdac_nb4 vdd vss vrefp bot_nb dac_za dac_za_b hued_tgate

* vrefp switches widened as on the positive side
xdac_na3w vrefp dac_n_b  bot_na vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_na4w vrefp dac_zb_b bot_na vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_nb3w vrefp dac_n_b  bot_nb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdac_nb4w vrefp dac_za_b bot_nb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* top plate switches, two units each
xtop_n1 vdd vss top_n vcmi p1 p1_b hued_tgate
xtop_n2 vdd vss top_n vcmi p1 p1_b hued_tgate
xtop_n3 vdd vss top_n sumn p2 p2_b hued_tgate
xtop_n4 vdd vss top_n sumn p2 p2_b hued_tgate

* -----------------------------------------------------------------------------
* Dummy ring
* -----------------------------------------------------------------------------
* The 40 units around the array have both plates on vss.
xcdummy vss vss sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 MF=1 mult=40 m=40

.ends hued_integrator1_network
