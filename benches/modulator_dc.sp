* modulator_dc : whole modulator from power-up, DC input at +0.25 FS and at -0.25 FS

* =============================================================================
* Parameters
* =============================================================================
* The post script is told each level (--input) and checks it in the waveform.
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

* =============================================================================
* Run
* =============================================================================
* The -0.25 FS run closes the loop through the lower comparator and the -1
* code, which +0.25 FS never uses. It is a second transient from power-up in
* the same deck, so that it starts with the first rather than after every
* other run of the configuration.
.control
save v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
set wr_singlescale
set wr_vecnames

run
* ngspice prints both as 'Total ... (seconds) = N', which is not read as a figure
rusage time totalcputime
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

alterparam dc_fs = -0.25
reset
run
rusage time totalcputime
wrdata waveform_negative.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
