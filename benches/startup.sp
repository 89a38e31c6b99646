* startup : whole modulator from a supply ramp of t_ramp, 40 cycles past it

* =============================================================================
* Parameters
* =============================================================================
* t_ramp, t_bias and in_cm are set by the rows. The input is the
* modulator_dc level, so the loop runs as it does there once the supply and
* the bench current are up. The count starts when both are.
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

.param t_start = {t_bias > 0 ? t_ramp + t_bias + 100n : t_ramp}
.param t_stop = {t_start + 40 * t_cycle + 0.5n}

* =============================================================================
* Run
* =============================================================================
.control
save v(clk) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
