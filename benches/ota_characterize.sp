* ota_characterize : amplifier open-loop response and phase-2 step
* ============================================================================
* ota_characterize.sp : open-loop gain, bandwidth and slew record
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
.include spice/hued_integrator1.spice
.include spice/hued_integrator2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vcmis  vcmis  0  {vcmi_level}
rcmi   vcmis  vcmi   100
vus    vus    0  {vcm}
ru     vus    u      100
vcmas  vcmas  0  {vcm}
rcma   vcmas  vcma   100
vcmbs  vcmbs  0  {vcm}
rcmb   vcmbs  vcmb   100
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
vrps   vrps   0  {vrefp}
rrp    vrps   vrefp  100
vrns   vrns   0  {vrefn}
rrn    vrns   vrefn  100
iba    ibiasa vss    20u
ibb    ibiasb vss    20u

* DAC levels step by 0.75 V per side, so each output moves 0.375 V
vsteppos steppos 0 pulse(0.525 1.275 2n 150p 150p 1 2)
rsteppos steppos refpos 100
vstepneg stepneg 0 pulse(1.275 0.525 2n 150p 150p 1 2)
rstepneg stepneg refneg 100

* ----------------------------------------------------------------------------
* Amplifier alone, 1.5 pF per side
* ----------------------------------------------------------------------------
xotaa  vdd vss ina vcmi outpa outna vcma ibiasa hued_ota1
vid    ina vcmi dc 0 ac 1
xloada outpa vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xloadb outna vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* ----------------------------------------------------------------------------
* Phase-2 integrator1 with a DAC step
* ----------------------------------------------------------------------------
* The product's own networks in phase 2 with dac_p asserted. The stepped
* levels stand in for vrefp and vrefn, which the network uses for its DAC
* alone.
xotab  vdd vss sumnb sumpb outpb outnb vcmb ibiasb hued_ota1
xnetb  vdd vss u u sumpb sumnb outpb outnb refpos refneg vcmi
+ vss vdd vss vdd vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator1_network
xnextb vdd vss u u vcmi vcmi outpb outnb vcm vcm vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
rbpb   sumpb vcmi 1g
rbnb   sumnb vcmi 1g

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let supply_current_ma = -i(vdd) * 1e3 / 2
let output_cm_v = (v(outpa) + v(outna)) / 2
print supply_current_ma output_cm_v

* Open loop
ac dec 40 1 10g
let gain = db(v(outpa) - v(outna))
let phase = 180 + 180 / pi * cph(v(outpa) - v(outna))
meas ac dc_gain_db      find gain at=10
meas ac ugf_hz          when gain=0 fall=1
meas ac open_loop_pm    find phase at=ugf_hz

* Phase-2 step; the output that falls does so on the negative side
tran 10p 30n
let swing_pos = v(outpb) - v(outpb)[0]
let swing_neg = v(outnb) - v(outnb)[0]
meas tran final_pos     find swing_pos at=29n
meas tran final_neg     find swing_neg at=29n
let low_pos = 0.2 * final_pos
let high_pos = 0.8 * final_pos
let low_neg = 0.2 * final_neg
let high_neg = 0.8 * final_neg
meas tran t20_pos       when swing_pos=low_pos cross=1
meas tran t80_pos       when swing_pos=high_pos cross=1
meas tran t20_neg       when swing_neg=low_neg cross=1
meas tran t80_neg       when swing_neg=high_neg cross=1
let slew_pos_v_per_us = 0.6 * abs(final_pos) / (t80_pos - t20_pos) * 1e-6
let slew_neg_v_per_us = 0.6 * abs(final_neg) / (t80_neg - t20_neg) * 1e-6
let slew_rate_v_per_us = min(slew_pos_v_per_us, slew_neg_v_per_us)
let swing_diff = swing_neg - swing_pos
let low_diff = 0.2 * (final_neg - final_pos)
let high_diff = 0.8 * (final_neg - final_pos)
meas tran t20_diff      when swing_diff=low_diff cross=1
meas tran t80_diff      when swing_diff=high_diff cross=1
let slew_diff_v_per_us = 0.6 * (final_neg - final_pos) / (t80_diff - t20_diff) * 1e-6
print final_pos final_neg slew_pos_v_per_us slew_neg_v_per_us slew_rate_v_per_us slew_diff_v_per_us
.endc

.end
