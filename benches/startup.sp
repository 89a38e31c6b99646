* startup : whole modulator from a supply ramp of t_ramp, 40 cycles past it

* =============================================================================
* Parameters
* =============================================================================
* t_ramp is set by the row (50 ns and 2 us). The input is the modulator_dc
* level, so the loop runs as it does there once the supply is up.
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

.param t_stop = {t_ramp + 40 * t_cycle + 0.5n}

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
