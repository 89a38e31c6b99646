* ota_noise : first amplifier noise estimate from .noise
* ============================================================================
* ota_noise.sp : first amplifier noise estimate from .noise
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
vcms   vcms   0  {vcm}
rcm    vcms   vcm    100
iba    ibiasa vss    20u
ibb    ibiasb vss    20u

* ----------------------------------------------------------------------------
* Amplifier alone, 1.5 pF per side
* ----------------------------------------------------------------------------
xotaa  vdd vss ina vcmi outpa outna vcma ibiasa hued_ota1
vid    ina vcmi dc 0 ac 1
xloada outpa vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xloadb outna vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* ----------------------------------------------------------------------------
* Phase-2 integrator1, for the closed-loop noise bandwidth
* ----------------------------------------------------------------------------
* The product's own networks in phase 2, with the DAC level for v = +1, as in
* integrator1_loop.
xotab  vdd vss sumnb sumpb outpb outnb vcmb ibiasb hued_ota1
xnetb  vdd vss u u sumpb sumnb netpb netnb vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator1_network
xnextb vdd vss u u vcmi vcmi netpb netnb vcm vcm vrefp vrefn vcmi
+ vss vdd vss vdd vdd vss vdd vss
+ vdd vss vss vdd vss vdd vss vdd hued_integrator2_network
rbpb   sumpb vcmi 1g
rbnb   sumnb vcmi 1g
vinpb  netpb outpb dc 0 ac 0
vinnb  netnb outnb dc 0 ac 0
iinpb  0 outpb dc 0 ac 0
iinnb  0 outnb dc 0 ac 0

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
op

* Closed-loop noise bandwidth in phase 2, from the Tian loop gain T as the
* integral of |T / (1 + T)|^2 (ac1 voltage run, ac2 current run)
alter vinpb acmag=1
alter vinnb acmag=-1
ac dec 40 1k 10g
alter vinpb acmag=0
alter vinnb acmag=0
alter iinpb acmag=1
alter iinnb acmag=-1
ac dec 40 1k 10g
let tv = -(ac1.v(outpb) - ac1.v(outnb)) / (ac1.v(netpb) - ac1.v(netnb))
let ti = (2 + i(vinpb) - i(vinnb)) / (i(vinnb) - i(vinpb))
let loop = (tv * ti - 1) / (tv + ti + 2)
let closed2 = mag(loop / (1 + loop))^2
let noise_bandwidth_hz = integ(closed2)[length(closed2) - 1]

set bandwidth = $&noise_bandwidth_hz

* In-band input noise, 1 Hz to 78 kHz. Each noise run leaves its integrated
* plot current, with its spectrum in the plot before it.
noise v(outpa, outna) vid dec 20 1 78k
let inband_v2 = inoise_total^2
set inband = $&inband_v2
setplot previous
let density_1hz_v2hz = inoise_spectrum[0]^2
let density_1khz_v2hz = inoise_spectrum[60]^2
print density_1hz_v2hz density_1khz_v2hz

* White density from 1 to 100 MHz
noise v(outpa, outna) vid dec 10 1meg 100meg
setplot previous
let white_density_v2hz = inoise_spectrum[10]^2
let density_20mhz_v2hz = inoise_spectrum[13]^2
let inband_v2 = $inband
let noise_bandwidth_hz = $bandwidth
let flicker_inband_v2 = inband_v2 - white_density_v2hz * 78e3
let thermal_inband_v2 = white_density_v2hz * noise_bandwidth_hz / 128
print white_density_v2hz density_20mhz_v2hz inband_v2
print flicker_inband_v2 noise_bandwidth_hz thermal_inband_v2
.endc

.end
