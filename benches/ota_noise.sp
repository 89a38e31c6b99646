* ota_noise : first amplifier noise estimate from .noise
* ============================================================================
* ota_noise.sp : first amplifier noise estimate from .noise
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
vcmis  vcmis  0  0.5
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
iba    ibiasa vss    20u
ibb    ibiasb vss    20u

* ----------------------------------------------------------------------------
* Amplifier alone, 1.5 pF per side
* ----------------------------------------------------------------------------
xotaa  vdd vss ina vcmi outpa outna vcma ibiasa hued_ota
vid    ina vcmi dc 0 ac 1
xloada outpa vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xloadb outna vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* ----------------------------------------------------------------------------
* Phase-2 integrator1, for the closed-loop noise bandwidth
* ----------------------------------------------------------------------------
.subckt integrate_half vdd vss vin vout vcmi u vref
xci     vin   vout  sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
xcsa    top   bota  sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xcsb    top   botb  sky130_fd_pr__cap_mim_m3_1 w=19.22 l=19.22
xp1a    vdd vss top  vcmi vss vdd hued_tgate
xp1b    vdd vss top  vcmi vss vdd hued_tgate
xp2a    vdd vss top  vin  vdd vss hued_tgate
xp2b    vdd vss top  vin  vdd vss hued_tgate
xp1da   vdd vss bota u    vss vdd hued_tgate
xp1db   vdd vss botb u    vss vdd hued_tgate
xdaca   vdd vss bota vref vdd vss hued_tgate
xdacb   vdd vss botb vref vdd vss hued_tgate
xx1     vdd vss vout bot2 vss vdd hued_tgate
xcs2    top2  bot2  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xt2a    vdd vss top2 vcmi vdd vss hued_tgate
xwin    vin   vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwout   vout  vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends integrate_half

xotab  vdd vss inpb innb outpb outnb vcmb ibiasb hued_ota
xnpb   vdd vss innb netpb vcmi u vrefp integrate_half
xnnb   vdd vss inpb netnb vcmi u vrefn integrate_half
rbpb   inpb vcmi 1g
rbnb   innb vcmi 1g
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
