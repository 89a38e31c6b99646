* =============================================================================
* quantizer.spice : 1.5-bit quantizer, two threshold networks
* =============================================================================
*
* Each comparator has its own threshold network. During phase 2 the top plates
* sit at vrefp while the Cx bottom plates track x2 and the Cr bottom plates
* hold their phase-2 reference. p2 opens first, so the sample is taken on the
* top plates. In phase 1 Cx goes to vrefn and Cr swings by 1 V, which puts the
* trip points at x2p - x2n = +0.25 V (up) and -0.25 V (dn). Every unit is a
* 3.38 um square, the size that the layout draws and extracts.

.subckt hued_quantizer vdd vss x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b
+ latch up dn

* -----------------------------------------------------------------------------
* Upper threshold network (+0.25 V)
* -----------------------------------------------------------------------------
* Cx and Cr, positive side
xcx_up1 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up2 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up3 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up4 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up5 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up6 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up7 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_up8 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcr_up  top_up botr_up sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

* switches
xtop_up   vdd vss top_up  vrefp p2   p2_b   hued_tgate
xtrack_up vdd vss botx_up x2p   p2d  p2d_b  hued_tgate
xhold_up  vdd vss botx_up vrefn p1d  p1d_b  hued_tgate
xref2_up  vdd vss botr_up vrefn p2d  p2d_b  hued_tgate
xref1_up  vdd vss botr_up vrefp p1d  p1d_b  hued_tgate

* Cx and Cr, negative side
xcx_un1 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un2 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un3 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un4 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un5 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un6 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un7 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_un8 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcr_un  top_un botr_un sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

* switches
xtop_un   vdd vss top_un  vrefp p2   p2_b   hued_tgate
xtrack_un vdd vss botx_un x2n   p2d  p2d_b  hued_tgate
xhold_un  vdd vss botx_un vrefn p1d  p1d_b  hued_tgate
xref2_un  vdd vss botr_un vrefp p2d  p2d_b  hued_tgate
xref1_un  vdd vss botr_un vrefn p1d  p1d_b  hued_tgate

* The positive top plate falls with x2p, so it feeds the inverting input.
xcmp_u vdd vss top_un top_up latch up up_b hued_comparator

* -----------------------------------------------------------------------------
* Lower threshold network (-0.25 V)
* -----------------------------------------------------------------------------
* Cx and Cr, positive side
xcx_lp1 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp2 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp3 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp4 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp5 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp6 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp7 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_lp8 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcr_lp  top_lp botr_lp sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

* switches
xtop_lp   vdd vss top_lp  vrefp p2   p2_b   hued_tgate
xtrack_lp vdd vss botx_lp x2p   p2d  p2d_b  hued_tgate
xhold_lp  vdd vss botx_lp vrefn p1d  p1d_b  hued_tgate
xref2_lp  vdd vss botr_lp vrefp p2d  p2d_b  hued_tgate
xref1_lp  vdd vss botr_lp vrefn p1d  p1d_b  hued_tgate

* Cx and Cr, negative side
xcx_ln1 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln2 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln3 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln4 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln5 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln6 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln7 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_ln8 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcr_ln  top_ln botr_ln sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

* switches
xtop_ln   vdd vss top_ln  vrefp p2   p2_b   hued_tgate
xtrack_ln vdd vss botx_ln x2n   p2d  p2d_b  hued_tgate
xhold_ln  vdd vss botx_ln vrefn p1d  p1d_b  hued_tgate
xref2_ln  vdd vss botr_ln vrefn p2d  p2d_b  hued_tgate
xref1_ln  vdd vss botr_ln vrefp p1d  p1d_b  hued_tgate

xcmp_l vdd vss top_lp top_ln latch dn dn_b hued_comparator

* -----------------------------------------------------------------------------
* Layout dummies
* -----------------------------------------------------------------------------
* The layout draws these with every terminal on vss, so they are listed for
* LVS. Each input pair has a 2/1 um dummy on either side of its two devices.
xdum_u1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_u2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_u3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_l1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_l2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum_l3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring of 22 dummy units around each threshold network
xcd_u01 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u02 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u03 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u04 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u05 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u06 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u07 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u08 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u09 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u10 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u11 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u12 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u13 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u14 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u15 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u16 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u17 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u18 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u19 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u20 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u21 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_u22 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

xcd_l01 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l02 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l03 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l04 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l05 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l06 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l07 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l08 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l09 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l10 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l11 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l12 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l13 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l14 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l15 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l16 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l17 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l18 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l19 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l20 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l21 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcd_l22 vss vss sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1

.ends hued_quantizer
