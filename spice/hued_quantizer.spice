* =============================================================================
* quantizer.spice : 1.5-bit quantizer, two threshold networks
* =============================================================================
*
* Each comparator has its own threshold network. During phase 2 the top plates
* sit at vrefp while the Cx bottom plates track x2 and the Cr bottom plates
* hold their phase-2 reference. p2 opens first, so the sample is taken on the
* top plates. In phase 1 Cx goes to vrefn and Cr swings by 1 V, which puts the
* trip points at x2p - x2n = +0.25 V (up) and -0.25 V (dn).

.subckt hued_quantizer vdd vss x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b
+ latch up dn

* -----------------------------------------------------------------------------
* Upper threshold network (+0.25 V)
* -----------------------------------------------------------------------------
* Cx and Cr, positive side
xcx_up1 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up2 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up3 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up4 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up5 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up6 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up7 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_up8 top_up botx_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcr_up  top_up botr_up sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1

* switches
xtop_up   vdd vss top_up  vrefp p2   p2_b   hued_tgate
xtrack_up vdd vss botx_up x2p   p2d  p2d_b  hued_tgate
xhold_up  vdd vss botx_up vrefn p1d  p1d_b  hued_tgate
xref2_up  vdd vss botr_up vrefn p2d  p2d_b  hued_tgate
xref1_up  vdd vss botr_up vrefp p1d  p1d_b  hued_tgate

* Cx and Cr, negative side
xcx_un1 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un2 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un3 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un4 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un5 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un6 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un7 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_un8 top_un botx_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcr_un  top_un botr_un sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1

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
xcx_lp1 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp2 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp3 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp4 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp5 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp6 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp7 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_lp8 top_lp botx_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcr_lp  top_lp botr_lp sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1

* switches
xtop_lp   vdd vss top_lp  vrefp p2   p2_b   hued_tgate
xtrack_lp vdd vss botx_lp x2p   p2d  p2d_b  hued_tgate
xhold_lp  vdd vss botx_lp vrefn p1d  p1d_b  hued_tgate
xref2_lp  vdd vss botr_lp vrefp p2d  p2d_b  hued_tgate
xref1_lp  vdd vss botr_lp vrefn p1d  p1d_b  hued_tgate

* Cx and Cr, negative side
xcx_ln1 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln2 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln3 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln4 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln5 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln6 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln7 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcx_ln8 top_ln botx_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1
xcr_ln  top_ln botr_ln sky130_fd_pr__cap_mim_m3_1 W=3.375 L=3.375 MF=1

* switches
xtop_ln   vdd vss top_ln  vrefp p2   p2_b   hued_tgate
xtrack_ln vdd vss botx_ln x2n   p2d  p2d_b  hued_tgate
xhold_ln  vdd vss botx_ln vrefn p1d  p1d_b  hued_tgate
xref2_ln  vdd vss botr_ln vrefn p2d  p2d_b  hued_tgate
xref1_ln  vdd vss botr_ln vrefp p1d  p1d_b  hued_tgate

xcmp_l vdd vss top_lp top_ln latch dn dn_b hued_comparator

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_top_up  top_up  vss 10f
cw_botx_up botx_up vss 10f
cw_botr_up botr_up vss 5f
cw_top_un  top_un  vss 10f
cw_botx_un botx_un vss 10f
cw_botr_un botr_un vss 5f
cw_top_lp  top_lp  vss 10f
cw_botx_lp botx_lp vss 10f
cw_botr_lp botr_lp vss 5f
cw_top_ln  top_ln  vss 10f
cw_botx_ln botx_ln vss 10f
cw_botr_ln botr_ln vss 5f
cw_latch   latch vss 10f
cw_up      up    vss 5f
cw_dn      dn    vss 5f

.ends hued_quantizer
