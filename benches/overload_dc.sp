* overload_dc : whole modulator from power-up, DC input at 0.95 FS

* =============================================================================
* Parameters
* =============================================================================
.param dc_fs = 0.95

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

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
