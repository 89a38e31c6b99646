* model_dc : modulator_dc at a DC level with the states that the model starts from

* =============================================================================
* Parameters
* =============================================================================
* hued.model_dc sets dc_fs from signoff's level and checks it in the waveform.
.param dc_fs = 0.25

* =============================================================================
* Stimulus and DUT
* =============================================================================
.include benches/modulator_dc.inc

* =============================================================================
* Run
* =============================================================================
* The toggle of the DAC decode is saved as well, so that the model starts
* with the same half of each split capacitor on vrefp.
.control
set num_threads=1
save v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xdac.tog)
run
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(clk) v(up) v(dn) v(inp) v(inn) v(vrefp) v(vrefn) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xdac.tog)
.endc
.end
