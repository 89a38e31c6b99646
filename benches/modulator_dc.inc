* =============================================================================
* modulator_dc.inc : whole modulator from power-up, shared stimulus
* =============================================================================
*
* vdd, the references, vcm, the bench current and the input ramp up together
* from zero, so no p+ diffusion is forward-biased into an unpowered well. The
* clock runs from t = 0 with its amplitude following vdd.
*
* The overload decks set the parameters below after including this file
* (the last definition holds): ramp_start = 1 starts every source at its full
* level, and the input can step to pulse_fs from pulse_start to pulse_end.
* The inputs sit at in_cm +/- dc_fs / 2. With t_bias above zero the bench
* current stays at zero until t_bias after the ramp, then rises in 100 ns.

.include spice/hued_mim_units.spice
.include spice/hued_integrator1.spice
.include spice/hued_integrator2.spice
.include spice/hued_quantizer.spice
.include spice/hued_modulator.spice

.param t_ramp = 1u
.param t_cycle = 50n
.param t_stop = {320 * t_cycle + 0.5n}
.param ramp_start = 0
.param pulse_fs = 0
.param pulse_start = 1
.param pulse_end = 2
.param t_edge = 1n
.param in_cm = {vcm}
.param t_bias = 0

* reltol=1e-3 and KLU halve the run time, and these decks run no .noise, which
* KLU breaks. The 0.25 ns step limit is needed: with a 5 ns limit the solver
* strides over the latch edge and corrupts the comparators' decisions.
.option reltol=1e-3 klu
.tran 0.1n {t_stop} 0 0.25n

* -----------------------------------------------------------------------------
* Supply and references
* -----------------------------------------------------------------------------
vsupply vdd_pin 0 pwl(0 {ramp_start * vdd} {t_ramp} {vdd})
rsupply vdd_pin vdd 0.2
vrefp_src vrefp_pin 0 pwl(0 {ramp_start * vrefp} {t_ramp} {vrefp})
rrefp     vrefp_pin vrefp 20
vrefn_src vrefn_pin 0 pwl(0 {ramp_start * vrefn} {t_ramp} {vrefn})
rrefn     vrefn_pin vrefn 20
vcm_src   vcm_pin 0 pwl(0 {ramp_start * vcm} {t_ramp} {vcm})
rcm       vcm_pin vcm 100

* bench current, 10 uA into the bias block
.param i_ramp_end = {t_bias > 0 ? 0 : 10u}
ibench vdd ibias pwl(0 {ramp_start * 10u} {t_ramp} {i_ramp_end}
+ {t_ramp + max(t_bias, 1n)} {i_ramp_end} {t_ramp + t_bias + 100n} 10u)

* -----------------------------------------------------------------------------
* Input, dc_fs of full scale (1 V differential), pulse_fs in the pulse
* -----------------------------------------------------------------------------
vinp_src inp_pin 0 pwl(0 {ramp_start * (in_cm + dc_fs / 2)} {t_ramp} {in_cm + dc_fs / 2}
+ {pulse_start} {in_cm + dc_fs / 2} {pulse_start + t_edge} {in_cm + pulse_fs / 2}
+ {pulse_end} {in_cm + pulse_fs / 2} {pulse_end + t_edge} {in_cm + dc_fs / 2})
rinp     inp_pin inp 200
vinn_src inn_pin 0 pwl(0 {ramp_start * (in_cm - dc_fs / 2)} {t_ramp} {in_cm - dc_fs / 2}
+ {pulse_start} {in_cm - dc_fs / 2} {pulse_start + t_edge} {in_cm - pulse_fs / 2}
+ {pulse_end} {in_cm - pulse_fs / 2} {pulse_end + t_edge} {in_cm - dc_fs / 2})
rinn     inn_pin inn 200

* -----------------------------------------------------------------------------
* Clock, 20 MHz, high in phase 1
* -----------------------------------------------------------------------------
vclk_unit clk_unit 0 pulse(0 1 0 200p 200p 24.8n {t_cycle})
bclk      clk_pin 0 v = v(vdd_pin) * v(clk_unit)
rclk      clk_pin clk 100

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
xdut vdd 0 inp inn vrefp vrefn vcm ibias clk up dn hued_modulator
cload_up up 0 20f
cload_dn dn 0 20f
