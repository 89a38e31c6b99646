* model_phase2_noise2 : second amplifier noise across Cs2a and Cs2b in phase 2
* ============================================================================
* model_phase2_noise2.sp : sampled noise of the second amplifier
* ============================================================================

.include spice/hued_mim_units.spice
.include benches/vcmi.inc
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
ib2    ibias2 vss    20u

* ----------------------------------------------------------------------------
* Integrator2 in phase 2, DAC at v = +1, the quantizer's load
* ----------------------------------------------------------------------------
xota2  vdd vss sum2n sum2p out2p out2n vcm ibias2 hued_ota
xnet2  vdd vss u u sum2p sum2n vcm vcm out2p out2n vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
xload2p vdd vss out2p vrefp vrefn quantizer_phase2_load
xload2n vdd vss out2n vrefp vrefn quantizer_phase2_load

* In phase 2 each output reaches Cx of both threshold networks through the
* tracking switch, with the top plate held at vrefp, and the comparators hang
* on the held top plates. The extracted quantizer stopped .noise from finding
* its operating point at ss_cold and ff_hot, so its phase-2 path stands in,
* drawn from spice/hued_quantizer.spice without the wiring.
.subckt quantizer_phase2_load vdd vss x2 vrefp vrefn
xtrack_u vdd vss x2    botx_u vdd vss hued_tgate
xhold_u  vdd vss botx_u vrefn vss vdd hued_tgate
xtop_u   vdd vss top_u vrefp  vdd vss hued_tgate
xcx_u1 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u2 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u3 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u4 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u5 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u6 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u7 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_u8 top_u botx_u sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xtrack_l vdd vss x2    botx_l vdd vss hued_tgate
xhold_l  vdd vss botx_l vrefn vss vdd hued_tgate
xtop_l   vdd vss top_l vrefp  vdd vss hued_tgate
xcx_l1 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l2 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l3 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l4 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l5 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l6 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l7 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
xcx_l8 top_l botx_l sky130_fd_pr__cap_mim_m3_1 W=3.38 L=3.38 MF=1
.ends quantizer_phase2_load

* ----------------------------------------------------------------------------
* DC paths of the summing nodes
* ----------------------------------------------------------------------------
* With the summing nodes held by 1 Gohm alone, the .noise run found its own
* operating point by pseudo-transient stepping, which left them unsettled. A
* 1 Gohm feedback resistor per side fixes the differential point. Both paths
* change the loop only well below 1 MHz, so the noise integral moves by less
* than a percent.
rbp    sum2p vcmi  10meg noisy=0
rbn    sum2n vcmi  10meg noisy=0
rfp    out2p sum2p 1g    noisy=0
rfn    out2n sum2n 1g    noisy=0
.nodeset v(out2p)={vcm} v(out2n)={vcm} v(sum2p)=0.5 v(sum2n)=0.5

* The operating point of .noise is found afresh and, unlike op, often fell
* back to pseudo-transient stepping. 1 Tohm from every node to ground lets
* gmin stepping finish at every corner.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Differential voltage across Cs2a and Cs2b
* ----------------------------------------------------------------------------
* The four units of a side share the top plate and are equal, so the mean of
* their bottom plates stands for the charge that leaves when phase 2 opens.
bcs2   cs2 0 v = v(xnet2.top_p) - v(xnet2.top_n)
+ - 0.25 * (v(xnet2.abot_pa) + v(xnet2.abot_pb) + v(xnet2.bbot_pa) + v(xnet2.bbot_pb)
+ - v(xnet2.abot_na) - v(xnet2.abot_nb) - v(xnet2.bbot_na) - v(xnet2.bbot_nb))

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Noise from the band edge to 10 GHz. The totals of every device go to a file
* of their own, from which the model bench sums the amplifier's devices.
.control
set num_threads=1
op
let offset_v = abs(v(out2p) - v(out2n))
print offset_v
if offset_v > 0.01
  echo "error: integrator2 is off balance by $&offset_v V in phase 2"
end

noise v(cs2) vrps dec 20 78.125k 10g 1
print all > phase2_noise_2.txt
setplot previous
let noise_low_hz = frequency[0]
let noise_top_hz = frequency[length(frequency) - 1]
print noise_low_hz noise_top_hz
.endc

.end
