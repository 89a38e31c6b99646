* integrator_cm_step : common-mode margin from an output current step
* ============================================================================
* integrator_cm_step.sp : common-mode margin from an output current step
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
.include spice/hued_integrator1.spice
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
ib1    ibias1 vss    20u
ib2    ibias2 vss    20u
ib3    ibias3 vss    20u
ib4    ibias4 vss    20u
ib5    ibias5 vss    20u

* ----------------------------------------------------------------------------
* Closed integrators, phase lines tied as in the loop benches
* ----------------------------------------------------------------------------
* integrator1, phase 1
xota1  vdd vss sumn1 sump1 outp1 outn1 vcm ibias1 hued_ota1
xnet1  vdd vss u u sump1 sumn1 outp1 outn1 vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator1_network
xnext1 vdd vss u u vcmi vcmi outp1 outn1 vcm vcm vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator2_network
rbp1   sump1 vcmi 1g
rbn1   sumn1 vcmi 1g

* integrator1, phase 2
xota2  vdd vss sumn2 sump2 outp2 outn2 vcm ibias2 hued_ota1
xnet2  vdd vss u u sump2 sumn2 outp2 outn2 vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator1_network
xnext2 vdd vss u u vcmi vcmi outp2 outn2 vcm vcm vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
rbp2   sump2 vcmi 1g
rbn2   sumn2 vcmi 1g

* integrator2, phase 1
xota3  vdd vss sumn3 sump3 outp3 outn3 vcm ibias3 hued_ota
xnet3  vdd vss u u sump3 sumn3 vcm vcm outp3 outn3 vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator2_network
xquant3 vddq vss outp3 outn3 vrefp vrefn
+ vddq vss vss vddq vss vddq vss up3 dn3 hued_quantizer
rbp3   sump3 vcmi 1g
rbn3   sumn3 vcmi 1g

* integrator2, phase 2
xota4  vdd vss sumn4 sump4 outp4 outn4 vcm ibias4 hued_ota
xnet4  vdd vss u u sump4 sumn4 vcm vcm outp4 outn4 vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
xquant4 vddq vss outp4 outn4 vrefp vrefn
+ vss vddq vddq vss vddq vss vss up4 dn4 hued_quantizer
rbp4   sump4 vcmi 1g
rbn4   sumn4 vcmi 1g

* integrator1, phase 1 again, for the differential calibration
xota5  vdd vss sumn5 sump5 outp5 outn5 vcm ibias5 hued_ota1
xnet5  vdd vss u u sump5 sumn5 outp5 outn5 vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator1_network
xnext5 vdd vss u u vcmi vcmi outp5 outn5 vcm vcm vrefp vrefn vcmi
+ vdd vss vdd vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd hued_integrator2_network
rbp5   sump5 vcmi 1g
rbn5   sumn5 vcmi 1g

* ----------------------------------------------------------------------------
* Output current steps
* ----------------------------------------------------------------------------
* 20 uA into both outputs moves them by a few mV, well inside small signal.
* The Miller output stage takes the current within a nanosecond, which leaves
* an output step that only the common-mode loop removes. The last pair steps
* differentially, where the Tian probe's margin is known.
iqp1   0 outp1 pulse(0 20u 5n 50p 50p 1 2)
iqn1   0 outn1 pulse(0 20u 5n 50p 50p 1 2)
iqp2   0 outp2 pulse(0 20u 5n 50p 50p 1 2)
iqn2   0 outn2 pulse(0 20u 5n 50p 50p 1 2)
iqp3   0 outp3 pulse(0 20u 5n 50p 50p 1 2)
iqn3   0 outn3 pulse(0 20u 5n 50p 50p 1 2)
iqp4   0 outp4 pulse(0 20u 5n 50p 50p 1 2)
iqn4   0 outn4 pulse(0 20u 5n 50p 50p 1 2)
iqp5   0 outp5 pulse(0 20u 5n 50p 50p 1 2)
iqn5   0 outn5 pulse(0 -20u 5n 50p 50p 1 2)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
save outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5
tran 20p 155n 0 50p

let dev1 = (v(outp1) + v(outn1)) / 2
let dev2 = (v(outp2) + v(outn2)) / 2
let dev3 = (v(outp3) + v(outn3)) / 2
let dev4 = (v(outp4) + v(outn4)) / 2
let dev5 = v(outp5) - v(outn5)

* Each response is the step d / (1 + T). Its undershoot below the final value,
* over its peak above it, is the overshoot of a second-order loop, whose
* damping and margin follow. The differential response rings faster, so its
* low is sought from an earlier time.
foreach k 1 2 3 4 5
  meas tran peak$k    max dev$k from=5n to=12n
  meas tran final$k   avg dev$k from=130n to=150n
end
foreach k 1 2 3 4
  meas tran low$k     min dev$k from=8.5n to=100n
end
meas tran low5      min dev5 from=6.5n to=100n

foreach k 1 2 3 4 5
  let undershoot$k = max((final$k - low$k) / (peak$k - final$k), 1e-6)
  let zeta$k = -ln(undershoot$k) / sqrt(pi^2 + ln(undershoot$k)^2)
  let margin$k = 180 / pi * atan(2 * zeta$k / sqrt(sqrt(1 + 4 * zeta$k^4) - 2 * zeta$k^2))
end

let int1_phase1_undershoot_pct = 100 * undershoot1
let int1_phase2_undershoot_pct = 100 * undershoot2
let int2_phase1_undershoot_pct = 100 * undershoot3
let int2_phase2_undershoot_pct = 100 * undershoot4
let dm_int1_phase1_undershoot_pct = 100 * undershoot5
let int1_phase1_pm_deg = margin1
let int1_phase2_pm_deg = margin2
let int2_phase1_pm_deg = margin3
let int2_phase2_pm_deg = margin4
let dm_int1_phase1_pm_deg = margin5
let cm_step_pm_deg = min(min(margin1, margin2), min(margin3, margin4))
print int1_phase1_undershoot_pct int1_phase2_undershoot_pct int2_phase1_undershoot_pct int2_phase2_undershoot_pct dm_int1_phase1_undershoot_pct
print int1_phase1_pm_deg int1_phase2_pm_deg int2_phase1_pm_deg int2_phase2_pm_deg dm_int1_phase1_pm_deg cm_step_pm_deg
.endc

.end
