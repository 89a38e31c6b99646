* =============================================================================
* modulator.spice : Hued second-order modulator, whole circuit
* =============================================================================

.subckt hued_modulator vdd vss inp inn vrefp vrefn vcm ibias clk up dn

* -----------------------------------------------------------------------------
* Clocks and bias
* -----------------------------------------------------------------------------
xclock vdd vss clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch hued_clockgen
xbias  vdd vss ibias ibias1 ibias2 vcmi hued_bias

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------
xint1 vdd vss inp inn x1p x1n vrefp vrefn vcm vcmi ibias1
+ p1 p1_b p1d p1d_b p2 p2_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator1

xint2 vdd vss inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi ibias2
+ p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator2

* -----------------------------------------------------------------------------
* Quantizer and DAC decode
* -----------------------------------------------------------------------------
xquant vdd vss x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn hued_quantizer
xdac   vdd vss up dn p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_dac_logic

.ends hued_modulator
