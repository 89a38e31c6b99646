* bias_check: mirror currents, vcmi, supply current and power-up settling

* ==============================================================================
* bias_check.sp : bias mirrors and vcmi over supply and from power-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bench current, ramped together from zero over 1 us
* ------------------------------------------------------------------------------
vdd      vdd      0        dc {vdd} pwl(0 0 1u {vdd})
ibench   vdd      ibias    dc 10u   pwl(0 0 1u 10u)

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
xdut     vdd 0 ibias ibias1 ibias2 vcmi hued_bias

* ------------------------------------------------------------------------------
* Amplifier bias pins
* ------------------------------------------------------------------------------
* Each ota pin is its diode-connected pfet_01v8_lvt (W = 40, L = 2) and about
* 13 pF of mirror gates, which a MIM capacitor to vdd stands in for.
vsense1  ota1     ibias1   0
xload1   ota1 ota1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xgate1   ota1     vdd      sky130_fd_pr__cap_mim_m3_1 w=80 l=80
vsense2  ota2     ibias2   0
xload2   ota2 ota2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xgate2   ota2     vdd      sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* ------------------------------------------------------------------------------
* Operating point, supply range and power-up
* ------------------------------------------------------------------------------
.control
save vcmi ota1 ota2 vsense1#branch vsense2#branch vdd#branch

op
let ibias1_ua  = 1e6 * i(vsense1)
let ibias2_ua  = 1e6 * i(vsense2)
let vcmi_v     = v(vcmi)
let ota_pin_v  = v(ota1)
let supply_ua  = -1e6 * i(vdd)
print ibias1_ua ibias2_ua vcmi_v ota_pin_v supply_ua

dc vdd 1.62 1.98 0.18
let ibias1_low_ua  = 1e6 * i(vsense1)[0]
let ibias1_high_ua = 1e6 * i(vsense1)[2]
let ibias2_low_ua  = 1e6 * i(vsense2)[0]
let ibias2_high_ua = 1e6 * i(vsense2)[2]
let vcmi_low_v     = v(vcmi)[0]
let vcmi_high_v    = v(vcmi)[2]
let ibias_spread   = max(abs(ibias1_high_ua - ibias1_low_ua), abs(ibias2_high_ua - ibias2_low_ua))
let ibias_supply_pct = 100 * ibias_spread / (1e6 * i(vsense1)[1])
print ibias1_low_ua ibias1_high_ua ibias2_low_ua ibias2_high_ua vcmi_low_v vcmi_high_v ibias_supply_pct

tran 2n 6u uic
meas tran vcmi_2us  find v(vcmi) at=2u
meas tran vcmi_end  find v(vcmi) at=6u
meas tran ibias1_2us find i(vsense1) at=2u
meas tran ibias1_end find i(vsense1) at=6u
let vcmi_settle_mv    = 1e3 * abs(vcmi_2us - vcmi_end)
let ibias1_settle_pct = 100 * abs(ibias1_2us - ibias1_end) / ibias1_end
print vcmi_settle_mv ibias1_settle_pct
.endc

.end
