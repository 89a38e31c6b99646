* overload_pulse : 0.25 FS with 20 cycles at 1.2 FS from cycle 100

* =============================================================================
* Parameters
* =============================================================================
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

* The pulse edges fall in phase 2, a quarter cycle after a rising clock edge.
.param pulse_fs = 1.2
.param pulse_start = {100.75 * t_cycle}
.param pulse_end = {120.75 * t_cycle}

* =============================================================================
* Run
* =============================================================================
.control
save v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
