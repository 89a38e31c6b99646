* modulator_dc_negative : whole modulator from power-up, DC input at -0.25 FS

* =============================================================================
* Parameters
* =============================================================================
* The post script is told the same level (--input) and checks it in the waveform.
.param dc_fs = -0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

* =============================================================================
* Run
* =============================================================================
* reltol=1e-3 and KLU halve the run time, and the deck runs no .noise, which
* KLU breaks. The 0.25 ns step limit is needed: with a 5 ns limit the solver
* strides over the latch edge and corrupts the comparators' decisions.
.option reltol=1e-3 klu
.tran 0.1n {t_stop} 0 0.25n

.control
save v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
rusage totaltime
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
