* modulator_dc : whole modulator from power-up, DC input at +0.25 FS

* =============================================================================
* Parameters
* =============================================================================
* The post script is told the same level (--input) and checks it in the waveform.
.param dc_fs = 0.25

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
* ngspice prints both as 'Total ... (seconds) = N', which is not read as a figure
rusage time totalcputime
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
