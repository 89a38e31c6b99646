* modulator_sine : whole modulator from power-up, -6 dBFS sine over one coherent period

* =============================================================================
* Parameters
* =============================================================================
* The input makes exactly one period over the cycles read, so a shorter run
* (cycles = 128) stays coherent at a higher frequency. The post script is
* told the same cycle count.
.param t_ramp    = 1u
.param t_cycle   = 50n
.param settle    = 120
.param cycles    = 1024
.param amplitude = 0.25
.param f_in      = {1 / (cycles * t_cycle)}
.param t_stop    = {(settle + cycles + 2) * t_cycle}

* =============================================================================
* DUT
* =============================================================================
.include spice/hued_mim_units.spice
.include spice/hued_integrator1.spice
.include spice/hued_integrator2.spice
.include spice/hued_quantizer.spice
.include spice/hued_modulator.spice

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk up dn hued_modulator

* =============================================================================
* Supply and references
* =============================================================================
* Every source ramps from zero, so no p+ diffusion is forward-biased into an
* unpowered well.
vsupply   vdd_pin 0 pwl(0 0 {t_ramp} {vdd})
rsupply   vdd_pin vdd 0.5
vrefp_src vrefp_pin 0 pwl(0 0 {t_ramp} {vrefp})
rrefp     vrefp_pin vrefp 20
vrefn_src vrefn_pin 0 pwl(0 0 {t_ramp} {vrefn})
rrefn     vrefn_pin vrefn 20
vcm_src   vcm_pin 0 pwl(0 0 {t_ramp} {vcm})
rcm       vcm_pin vcm 100
ibench    vdd ibias pwl(0 0 {t_ramp} 10u)

* =============================================================================
* Input, vcm +/- amplitude in antiphase
* =============================================================================
* Each pin is a ramp to vcm in series with a sine that starts at the end of
* the ramp.
vinp_cm  inp_cm 0 pwl(0 0 {t_ramp} {vcm})
vinp_sin inp_pin inp_cm sin(0 {amplitude} {f_in} {t_ramp})
rinp     inp_pin inp 100
vinn_cm  inn_cm 0 pwl(0 0 {t_ramp} {vcm})
vinn_sin inn_pin inn_cm sin(0 {-amplitude} {f_in} {t_ramp})
rinn     inn_pin inn 100

* =============================================================================
* Clock and code loads, the kit's standard cells
* =============================================================================
* 20 MHz, high in phase 1, its amplitude following the supply
vclk_unit clk_unit 0 pulse(0 1 0 200p 200p 24.8n {t_cycle})
bclk      clk_src 0 v = v(vdd_pin) * v(clk_unit)
xclkbuf   clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

xload_up up 0 0 vdd vdd up_buf sky130_fd_sc_hd__buf_2
xload_dn dn 0 0 vdd vdd dn_buf sky130_fd_sc_hd__buf_2

* =============================================================================
* Run
* =============================================================================
* reltol=1e-3 and KLU as in the other whole-modulator decks. The step limit is
* 0.5 ns, twice theirs, because this run is 3.6 times as long. The post script
* counts the codes that disagree with x2 to show a decision that it corrupts.
.option reltol=1e-3 klu
.tran 0.1n {t_stop} 0 0.5n

.control
save v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
* ngspice prints both as 'Total ... (seconds) = N', which is not read as a figure
rusage time totalcputime
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
