* model_integrator2 : second integrator parameters for the behavioural model
* ============================================================================
* model_integrator2.sp : second integrator parameters for the model
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
.include spice/hued_integrator2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vddq   vddq   0  {vdd}
vss    vss    0  0
vcmis  vcmis  0  {vcmi_level}
rcmi   vcmis  vcmi   100
vrps   vrps   0  {vrefp}
rrp    vrps   vrefp  100
vrns   vrns   0  {vrefn}
rrn    vrns   vrefn  100
vus    vus    0  {vcm}
ru     vus    u      100
vcmas  vcmas  0  {vcm}
rcma   vcmas  vcma   100
vcmbs  vcmbs  0  {vcm}
rcmb   vcmbs  vcmb   100
vcmcs  vcmcs  0  {vcm}
rcmc   vcmcs  vcmc   100
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
iba    ibiasa vss    20u
ibb    ibiasb vss    20u
ibc    ibiasc vss    20u

* DAC levels step by 0.75 V per side, so each output moves 0.375 V
vsteppos steppos 0 pulse(0.525 1.275 2n 150p 150p 1 2)
rsteppos steppos refpos 100
vstepneg stepneg 0 pulse(1.275 0.525 2n 150p 150p 1 2)
rstepneg stepneg refneg 100

* ----------------------------------------------------------------------------
* Amplifier alone, 0.5 pF per side: gain
* ----------------------------------------------------------------------------
xotaa  vdd vss ina vcmi outpa outna vcma ibiasa hued_ota
vid    ina vcmi dc 0 ac 1
xloada outpa vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xloadb outna vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Phase-2 loop: closed-loop bandwidth
* ----------------------------------------------------------------------------
* The product's own network in phase 2 with the DAC level for v = +1 and the
* quantizer's threshold networks as load, as in integrator2_loop, broken by a
* differential Tian probe. The quantizer runs from its own supply.
xotab  vdd vss sumnb sumpb outpb outnb vcmb ibiasb hued_ota
xnetb  vdd vss u u sumpb sumnb vcm vcm netpb netnb vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
xquantb vddq vss netpb netnb vrefp vrefn
+ vss vddq vddq vss vddq vss vss upb dnb hued_quantizer
rbpb   sumpb vcmi 1g
rbnb   sumnb vcmi 1g
vinpb  netpb outpb dc 0 ac 0
vinnb  netnb outnb dc 0 ac 0
iinpb  0 outpb dc 0 ac 0
iinnb  0 outnb dc 0 ac 0

* ----------------------------------------------------------------------------
* Phase-2 integrator with a DAC step: slew
* ----------------------------------------------------------------------------
* The stepped levels stand in for vrefp and vrefn on the network. Cs2a's
* halves go one to each, so their sum and the charge on Cs2a do not move.
xotac  vdd vss sumnc sumpc outpc outnc vcmc ibiasc hued_ota
xnetc  vdd vss u u sumpc sumnc vcm vcm outpc outnc refpos refneg vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
xquantc vddq vss outpc outnc vrefp vrefn
+ vss vddq vddq vss vddq vss vss upc dnc hued_quantizer
rbpc   sumpc vcmi 1g
rbnc   sumnc vcmi 1g

* ----------------------------------------------------------------------------
* Capacitors at this corner: Cs2a, Cs2b and Ci2, one side
* ----------------------------------------------------------------------------
vcsa   csap 0 dc 0 ac 1
xcsa1  csap 0 hued_mim_unit
xcsa2  csap 0 hued_mim_unit
vcs    csp 0 dc 0 ac 1
xcsb1  csp 0 hued_mim_unit
xcsb2  csp 0 hued_mim_unit
vci    cip 0 dc 0 ac 1
xci1   cip 0 hued_mim_x2
xci2   cip 0 hued_mim_x2

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
op

* Voltage run of the Tian probe, with the open-loop and capacitor runs
alter vinpb acmag=1
alter vinnb acmag=-1
ac dec 40 1 10g
let gain = db(v(outpa) - v(outna))
meas ac dc_gain_db find gain at=10
let csa_f = abs(imag(i(vcsa))) / (2 * pi * frequency)
let cs_f = abs(imag(i(vcs))) / (2 * pi * frequency)
let ci_f = abs(imag(i(vci))) / (2 * pi * frequency)
meas ac x1_cap_f          find csa_f at=1e6
meas ac input_cap_f       find cs_f at=1e6
meas ac integrating_cap_f find ci_f at=1e6

* Current run of the Tian probe
alter vinpb acmag=0
alter vinnb acmag=0
alter iinpb acmag=1
alter iinnb acmag=-1
ac dec 40 1 10g
let tv = -(ac1.v(outpb) - ac1.v(outnb)) / (ac1.v(netpb) - ac1.v(netnb))
let ti = (2 + i(vinpb) - i(vinnb)) / (i(vinnb) - i(vinpb))
let loop = (tv * ti - 1) / (tv + ti + 2)
let closed = mag(loop / (1 + loop))
let closed2 = closed^2
let noise_bandwidth_hz = integ(closed2)[length(closed2) - 1]
let closed_level = 0.7071 * closed[0]
meas ac closed_loop_3db_hz when closed=closed_level fall=1
let time_constant_s = 1 / (2 * pi * closed_loop_3db_hz)
print noise_bandwidth_hz time_constant_s
alter iinpb acmag=0
alter iinnb acmag=0

* Slew of the phase-2 step, 20 to 80 percent of the differential output
tran 10p 100n
let swing_diff = (v(outnc) - v(outnc)[0]) - (v(outpc) - v(outpc)[0])
meas tran final_diff find swing_diff at=95n
if abs(final_diff - 0.75) > 0.075
  echo "error: the phase-2 step ends at $&final_diff V, not near 0.75 V"
end
let low_diff = 0.2 * final_diff
let high_diff = 0.8 * final_diff
meas tran t20_diff when swing_diff=low_diff cross=1
meas tran t80_diff when swing_diff=high_diff cross=1
let slew_rate_v_per_s = 0.6 * final_diff / (t80_diff - t20_diff)
print slew_rate_v_per_s
.endc

.end
