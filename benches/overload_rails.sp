* overload_rails : 0.25 FS at full supply from integrators at opposite rails

* =============================================================================
* Parameters
* =============================================================================
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

* Every source starts at its full level, and the operating point is solved
* with x1 at its positive limit and x2 at its negative one.
.param ramp_start = 1
.ic v(xdut.x1p) = {vdd} v(xdut.x1n) = 0 v(xdut.x2p) = 0 v(xdut.x2n) = {vdd}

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
