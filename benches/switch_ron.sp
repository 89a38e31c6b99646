* switch_ron: worst on-resistance of the signal-tracking switches

* ==============================================================================
* switch_ron.sp : signal-tracking switch on-resistance over 0.4 to 1.4 V
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enables
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en_src   0        {vdd}
venb     enb_src  0        0
ren      en_src   en       200
renb     enb_src  en_b     200

* ------------------------------------------------------------------------------
* Swept level
* ------------------------------------------------------------------------------
* Every switch passes the swept level at its a end, and its b end is held
* 5 mV below it, so the current through each b source gives its on-resistance.
vlevel   level    0        0.9

* ------------------------------------------------------------------------------
* Input switch onto Cs1
* ------------------------------------------------------------------------------
vin_b    in_b     level    -5m
xin1     vdd 0 level in_b en en_b hued_tgate
xin2     vdd 0 level in_b en en_b hued_tgate
xin3     vdd 0 level in_b en en_b hued_tgate
xin4     vdd 0 level in_b en en_b hued_tgate
xin5     vdd 0 level in_b en en_b hued_tgate
xin6     vdd 0 level in_b en en_b hued_tgate
xin7     vdd 0 level in_b en en_b hued_tgate
xin8     vdd 0 level in_b en en_b hued_tgate

* ------------------------------------------------------------------------------
* x1 switch onto Cs2a
* ------------------------------------------------------------------------------
vx1_b    x1_b     level    -5m
xx1      vdd 0 level x1_b en en_b hued_tgate

* ------------------------------------------------------------------------------
* x2 switch onto Cx
* ------------------------------------------------------------------------------
vx2_b    x2_b     level    -5m
xx2      vdd 0 level x2_b en en_b hued_tgate

* ------------------------------------------------------------------------------
* Sweep and figures
* ------------------------------------------------------------------------------
.control
dc vlevel 0.4 1.4 0.005

let input_ron_ohm = vecmax(5m / abs(i(vin_b)))
let x1_ron_ohm    = vecmax(5m / abs(i(vx1_b)))
let x2_ron_ohm    = vecmax(5m / abs(i(vx2_b)))
print input_ron_ohm x1_ron_ohm x2_ron_ohm

echo "input_units = 8"
echo "x1_units = 1"
echo "x2_units = 1"
.endc

.end
