* model_transfer1 : first integrator's step over DC level and code, forced codes

* =============================================================================
* model_transfer1.sp : first integrator's measured transfer for the model
* =============================================================================

* =============================================================================
* Parameters
* =============================================================================
.param t_ramp  = 50n
.param t_cycle = 50n

* =============================================================================
* Stimulus and DUT
* =============================================================================
* The first integrator with its own drive, the clock generator, the bias and
* the DAC decoder, and its own load, the second integrator. The quantizer
* stays for its load on the clocks and the references, which moves the step
* of a +1 or -1 code by about 160 uV of full scale, and forced codes stand in
* for its outputs at the decoder's inputs.
.include spice/hued_mim_units.spice
.include spice/hued_integrator1.spice
.include spice/hued_integrator2.spice
.include spice/hued_quantizer.spice
.include benches/transfer_codes.inc

xclock vdd 0 clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch hued_clockgen
xbias  vdd 0 ibias ibias1 ibias2 vcmi hued_bias
xint1  vdd 0 inp inn x1p x1n vrefp vrefn vcm vcmi ibias1
+ p1 p1_b p1d p1d_b p2 p2_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator1
xint2  vdd 0 inp inn x1p x1n x2p x2n vrefp vrefn vcm vcmi ibias2
+ p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_integrator2
xquant vdd 0 x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up_quant dn_quant hued_quantizer
xdac   vdd 0 up dn p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b hued_dac_logic

* -----------------------------------------------------------------------------
* Supply, references, bias and input
* -----------------------------------------------------------------------------
vsupply   vdd_pin 0 pwl(0 0 {t_ramp} {vdd})
rsupply   vdd_pin vdd 0.5
vrefp_src vrefp_pin 0 pwl(0 0 {t_ramp} {vrefp})
rrefp     vrefp_pin vrefp 20
vrefn_src vrefn_pin 0 pwl(0 0 {t_ramp} {vrefn})
rrefn     vrefn_pin vrefn 20
vcm_src   vcm_pin 0 pwl(0 0 {t_ramp} {vcm})
rcm       vcm_pin vcm 100
ibench    vdd ibias pwl(0 0 {t_ramp} 10u)
rinp      inp_pin inp 200
rinn      inn_pin inn 200

* -----------------------------------------------------------------------------
* Clock, 20 MHz, high in phase 1, and the forced codes
* -----------------------------------------------------------------------------
vclk_unit clk_unit 0 pulse(0 1 0 200p 200p 24.8n {t_cycle})
bclk      clk_pin 0 v = v(vdd_pin) * v(clk_unit)
rclk      clk_pin clk 100
rup       up_pin up 100
rdn       dn_pin dn 100
cup       up 0 20f
cdn       dn 0 20f
cup_quant up_quant 0 20f
cdn_quant dn_quant 0 20f

* =============================================================================
* Run
* =============================================================================
* reltol=1e-3 and the 0.25 ns step limit of the whole-modulator decks
.option reltol=1e-3 klu
.tran 0.1n {t_stop} 0 0.25n

.control
set num_threads=1
save v(clk) v(up) v(dn) v(vrefp) v(vrefn) v(x1p) v(x1n) v(xdac.tog)
run
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(clk) v(up) v(dn) v(vrefp) v(vrefn) v(x1p) v(x1n) v(xdac.tog)
.endc
.end
