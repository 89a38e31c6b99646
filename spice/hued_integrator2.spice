* =============================================================================
* integrator2.spice : second integrator, x1 branch and feed-forward
* =============================================================================
*
* Per side Cs2a = Cs2b = 2 x 125 fF halves and Ci2 = 0.5 pF, so a2 = b2 = c2
* = 1/2. Cs2b shares one cap between u and the DAC like Cs1. In phase 2 the
* halves of Cs2a go one to vrefp and one to vrefn, which returns them to vcm
* with no switch at mid-rail.

.subckt hued_integrator2 vdd vss inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi ibias
+ p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b

xota vdd vss sumn sump x2p x2n vcm ibias hued_ota
xnet vdd vss inp inn sump sumn x1p x1n x2p x2n vrefp vrefn vcmi
+ p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator2_network

.ends hued_integrator2

* =============================================================================
* Capacitors and switches around the amplifier
* =============================================================================
* The loop benches open the loop between this network and its amplifier.

.subckt hued_integrator2_network vdd vss inp inn sump sumn x1p x1n x2p x2n vrefp vrefn vcmi
+ p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------
* sampling caps and integrating cap
xca_pa top_p abot_pa hued_mim_unit
xca_pb top_p abot_pb hued_mim_unit
xcb_pa top_p bbot_pa hued_mim_unit
xcb_pb top_p bbot_pb hued_mim_unit
xci_p  sump  x2p     hued_mim_x2
xci_p2 sump  x2p     hued_mim_x2

* x1 onto Cs2a
xx1_pa vdd vss x1p abot_pa p1d p1d_b hued_tgate
xx1_pb vdd vss x1p abot_pb p1d p1d_b hued_tgate

* Cs2a halves to the references
xref_pa vdd vss vrefp abot_pa p2d p2d_b hued_tgate
xref_pb vdd vss vrefn abot_pb p2d p2d_b hued_tgate

* u onto Cs2b
xin_pa vdd vss inp bbot_pa p1d p1d_b hued_tgate
xin_pb vdd vss inp bbot_pb p1d p1d_b hued_tgate

* DAC switches
xdac_pa1 vdd vss vrefp bbot_pa dac_p  dac_p_b  hued_tgate
xdac_pa2 vdd vss vrefp bbot_pa dac_za dac_za_b hued_tgate
xdac_pa3 vdd vss vrefn bbot_pa dac_n  dac_n_b  hued_tgate
xdac_pa4 vdd vss vrefn bbot_pa dac_zb dac_zb_b hued_tgate
xdac_pb1 vdd vss vrefp bbot_pb dac_p  dac_p_b  hued_tgate
xdac_pb2 vdd vss vrefp bbot_pb dac_zb dac_zb_b hued_tgate
xdac_pb3 vdd vss vrefn bbot_pb dac_n  dac_n_b  hued_tgate
xdac_pb4 vdd vss vrefn bbot_pb dac_za dac_za_b hued_tgate

* top plate switches
xtop_p1 vdd vss top_p vcmi p1 p1_b hued_tgate
xtop_p2 vdd vss top_p sump p2 p2_b hued_tgate

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------
* sampling caps and integrating cap
xca_na top_n abot_na hued_mim_unit
xca_nb top_n abot_nb hued_mim_unit
xcb_na top_n bbot_na hued_mim_unit
xcb_nb top_n bbot_nb hued_mim_unit
xci_n  sumn  x2n     hued_mim_x2
xci_n2 sumn  x2n     hued_mim_x2

* x1 onto Cs2a
xx1_na vdd vss x1n abot_na p1d p1d_b hued_tgate
xx1_nb vdd vss x1n abot_nb p1d p1d_b hued_tgate

* Cs2a halves to the references
xref_na vdd vss vrefn abot_na p2d p2d_b hued_tgate
xref_nb vdd vss vrefp abot_nb p2d p2d_b hued_tgate

* u onto Cs2b
xin_na vdd vss inn bbot_na p1d p1d_b hued_tgate
xin_nb vdd vss inn bbot_nb p1d p1d_b hued_tgate

* DAC switches, mirror of the positive side
xdac_na1 vdd vss vrefn bbot_na dac_p  dac_p_b  hued_tgate
xdac_na2 vdd vss vrefn bbot_na dac_za dac_za_b hued_tgate
xdac_na3 vdd vss vrefp bbot_na dac_n  dac_n_b  hued_tgate
xdac_na4 vdd vss vrefp bbot_na dac_zb dac_zb_b hued_tgate
xdac_nb1 vdd vss vrefn bbot_nb dac_p  dac_p_b  hued_tgate
xdac_nb2 vdd vss vrefn bbot_nb dac_zb dac_zb_b hued_tgate
xdac_nb3 vdd vss vrefp bbot_nb dac_n  dac_n_b  hued_tgate
xdac_nb4 vdd vss vrefp bbot_nb dac_za dac_za_b hued_tgate

* top plate switches
xtop_n1 vdd vss top_n vcmi p1 p1_b hued_tgate
xtop_n2 vdd vss top_n sumn p2 p2_b hued_tgate

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_sump sump    vss 10f
cw_sumn sumn    vss 10f
cw_topp top_p   vss 10f
cw_topn top_n   vss 10f
cw_apa  abot_pa vss 10f
cw_apb  abot_pb vss 10f
cw_ana  abot_na vss 10f
cw_anb  abot_nb vss 10f
cw_bpa  bbot_pa vss 10f
cw_bpb  bbot_pb vss 10f
cw_bna  bbot_na vss 10f
cw_bnb  bbot_nb vss 10f
cw_x2p  x2p     vss 20f
cw_x2n  x2n     vss 20f

.ends hued_integrator2_network
