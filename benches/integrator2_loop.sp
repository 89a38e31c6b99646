* integrator2_loop : second amplifier loop gain with its network
* ============================================================================
* integrator2_loop.sp : second amplifier loop gain, both phases
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
.include spice/hued_integrator2.spice
.include spice/hued_quantizer.spice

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
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
vcm1s  vcm1s  0  {vcm}
rcm1   vcm1s  vcm1   100
vcm2s  vcm2s  0  {vcm}
rcm2   vcm2s  vcm2   100
ib1    ibias1 vss    20u
ib2    ibias2 vss    20u

* ----------------------------------------------------------------------------
* Phase 1 loop
* ----------------------------------------------------------------------------
* The product's own networks with their phase lines tied: Cs2a samples x1
* (held at vcm) and Cs2b samples u, the output drives Ci2 and the quantizer's
* open track switches. The quantizer runs from its own supply so that the
* printed current is the amplifier's.
xota1  vdd vss sumn1 sump1 outp1 outn1 vcm1 ibias1 hued_ota
xnet1  vdd vss u u sump1 sumn1 vcm vcm netp1 netn1 vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator2_network
xquant1 vddq vss netp1 netn1 vrefp vrefn
+ vddq vss vss vddq vss vddq vss up1 dn1 hued_quantizer
rbp1   sump1 vcmi 1g
rbn1   sumn1 vcmi 1g
vinp1  netp1 outp1 dc 0 ac 0
vinn1  netn1 outn1 dc 0 ac 0
iinp1  0 outp1 dc 0 ac 0
iinn1  0 outn1 dc 0 ac 0

* ----------------------------------------------------------------------------
* Phase 2 loop
* ----------------------------------------------------------------------------
* Cs2a and Cs2b on the summing nodes, their bottom plates on the references
* and the DAC level for v = +1 (dac_p). The output drives Ci2 and both
* threshold networks, whose comparator-side plates are held at vrefp.
xota2  vdd vss sumn2 sump2 outp2 outn2 vcm2 ibias2 hued_ota
xnet2  vdd vss u u sump2 sumn2 vcm vcm netp2 netn2 vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
xquant2 vddq vss netp2 netn2 vrefp vrefn
+ vss vddq vddq vss vddq vss vss up2 dn2 hued_quantizer
rbp2   sump2 vcmi 1g
rbn2   sumn2 vcmi 1g
vinp2  netp2 outp2 dc 0 ac 0
vinn2  netn2 outn2 dc 0 ac 0
iinp2  0 outp2 dc 0 ac 0
iinn2  0 outn2 dc 0 ac 0

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
save outp1 outn1 netp1 netn1 outp2 outn2 netp2 netn2 vcm1 vcm2 xota1.sense xota2.sense vinp1#branch vinn1#branch vinp2#branch vinn2#branch vdd#branch
op
let supply_current_ma = -i(vdd) * 1e3 / 2
let output_cm_v = (v(outp1) + v(outn1)) / 2
print supply_current_ma output_cm_v

* Differential Tian probe: voltage run, then current run
alter vinp1 acmag=1
alter vinn1 acmag=-1
alter vinp2 acmag=1
alter vinn2 acmag=-1
ac dec 40 100 10g
alter vinp1 acmag=0
alter vinn1 acmag=0
alter vinp2 acmag=0
alter vinn2 acmag=0
alter iinp1 acmag=1
alter iinn1 acmag=-1
alter iinp2 acmag=1
alter iinn2 acmag=-1
ac dec 40 100 10g
alter iinp1 acmag=0
alter iinn1 acmag=0
alter iinp2 acmag=0
alter iinn2 acmag=0

* The common-mode loop closes through the sense resistors inside the
* amplifier, so it is broken at the common-mode pair instead: an AC source on
* vcm acts as a series source at the pair's controlling voltage, a unilateral
* point where the voltage run alone gives the loop gain. The pair's finite
* tail impedance makes the reference gate a little stronger than the sense
* gate, so the ratio is taken from the lowest frequency, where the true loop
* gain is far above it, and divided out.
alter vcm1s acmag=1
alter vcm2s acmag=1
ac dec 40 100 10g

* ac1 voltage run, ac2 current run, ac3 common-mode run
setplot ac3
let tv1 = -(ac1.v(outp1) - ac1.v(outn1)) / (ac1.v(netp1) - ac1.v(netn1))
let ti1 = (2 + ac2.i(vinp1) - ac2.i(vinn1)) / (ac2.i(vinn1) - ac2.i(vinp1))
let loop_dm1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -(ac1.v(outp2) - ac1.v(outn2)) / (ac1.v(netp2) - ac1.v(netn2))
let ti2 = (2 + ac2.i(vinp2) - ac2.i(vinn2)) / (ac2.i(vinn2) - ac2.i(vinp2))
let loop_dm2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let raw_cm1 = v(xota1.sense) / (v(vcm1) - v(xota1.sense))
let raw_cm2 = v(xota2.sense) / (v(vcm2) - v(xota2.sense))
let tail_error1 = -1 / (1 + real(raw_cm1[0]))
let tail_error2 = -1 / (1 + real(raw_cm2[0]))
let loop_cm1 = raw_cm1 / (1 + tail_error1 + tail_error1 * raw_cm1)
let loop_cm2 = raw_cm2 / (1 + tail_error2 + tail_error2 * raw_cm2)

let gain_dm1 = db(loop_dm1)
let gain_dm2 = db(loop_dm2)
let gain_cm1 = db(loop_cm1)
let gain_cm2 = db(loop_cm2)
let phase_dm1 = 180 + 180 / pi * cph(loop_dm1)
let phase_dm2 = 180 + 180 / pi * cph(loop_dm2)
let phase_cm1 = 180 + 180 / pi * ph(loop_cm1)
let phase_cm2 = 180 + 180 / pi * ph(loop_cm2)

meas ac dm1_loop_gain_db    max gain_dm1
meas ac dm2_loop_gain_db    max gain_dm2
meas ac dm1_crossover_hz    when gain_dm1=0 fall=1
meas ac dm2_crossover_hz    when gain_dm2=0 fall=1
meas ac cm1_crossover_hz    when gain_cm1=0 fall=1
meas ac cm2_crossover_hz    when gain_cm2=0 fall=1
meas ac dm1_phase_margin    find phase_dm1 at=dm1_crossover_hz
meas ac dm2_phase_margin    find phase_dm2 at=dm2_crossover_hz
meas ac cm1_phase_margin    find phase_cm1 at=cm1_crossover_hz
meas ac cm2_phase_margin    find phase_cm2 at=cm2_crossover_hz

let phase_margin_deg = min(dm1_phase_margin, dm2_phase_margin)
let cm_phase_margin_deg = min(cm1_phase_margin, cm2_phase_margin)
print phase_margin_deg cm_phase_margin_deg
.endc

.end
