* model_phase2_noise1 : first amplifier noise across Cs1 in phase 2
* ============================================================================
* model_phase2_noise1.sp : sampled noise of the first amplifier
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
.include spice/hued_integrator1.spice
.include spice/hued_integrator2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Bench resistors carry no noise, so that every source left is a device of
* the product.
vdd    vdd    0  {vdd}
vss    vss    0  0
vcmis  vcmis  0  {vcmi_level}
rcmi   vcmis  vcmi   100 noisy=0
vrps   vrps   0  dc {vrefp} ac 1
rrp    vrps   vrefp  100 noisy=0
vrns   vrns   0  {vrefn}
rrn    vrns   vrefn  100 noisy=0
vus    vus    0  {vcm}
ru     vus    u      100 noisy=0
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100 noisy=0
ib1    ibias1 vss    20u

* ----------------------------------------------------------------------------
* Integrator1 in phase 2, DAC at v = +1, integrator2's network as load
* ----------------------------------------------------------------------------
xota1  vdd vss sum1n sum1p out1p out1n vcm ibias1 hued_ota1
xnet1  vdd vss u u sum1p sum1n out1p out1n vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator1_network
xnext1 vdd vss u u vcmi vcmi out1p out1n vcm vcm vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network

* ----------------------------------------------------------------------------
* DC paths of the summing nodes
* ----------------------------------------------------------------------------
* With the summing nodes held by 1 Gohm alone, the .noise run found its own
* operating point by pseudo-transient stepping, which left them unsettled. A
* 1 Gohm feedback resistor per side fixes the differential point. Both paths
* change the loop only well below 1 MHz, so the noise integral moves by less
* than a percent.
rbp    sum1p vcmi  10meg noisy=0
rbn    sum1n vcmi  10meg noisy=0
rfp    out1p sum1p 1g    noisy=0
rfn    out1n sum1n 1g    noisy=0
.nodeset v(out1p)={vcm} v(out1n)={vcm} v(sum1p)=0.5 v(sum1n)=0.5

* The operating point of .noise is found afresh and, unlike op, often fell
* back to pseudo-transient stepping. 1 Tohm from every node to ground lets
* gmin stepping finish at every corner.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Differential voltage across Cs1
* ----------------------------------------------------------------------------
* Both halves of a side share the top plate and are equal, so the mean of
* their bottom plates stands for the charge that leaves when phase 2 opens.
bcs1   cs1 0 v = v(xnet1.top_p) - v(xnet1.top_n)
+ - 0.5 * (v(xnet1.bot_pa) + v(xnet1.bot_pb) - v(xnet1.bot_na) - v(xnet1.bot_nb))

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Noise from the band edge to 10 GHz. The totals of every device go to a file
* of their own, from which the model bench sums the amplifier's devices.
.control
set num_threads=1
op
let offset_v = abs(v(out1p) - v(out1n))
print offset_v
if offset_v > 0.01
  echo "error: integrator1 is off balance by $&offset_v V in phase 2"
end

noise v(cs1) vrps dec 20 78.125k 10g 1
print all > phase2_noise_1.txt
setplot previous
let noise_low_hz = frequency[0]
let noise_top_hz = frequency[length(frequency) - 1]
print noise_low_hz noise_top_hz
.endc

.end
