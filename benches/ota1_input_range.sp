* ota1_input_range : first amplifier summing-node common-mode range
* ============================================================================
* ota1_input_range.sp : first amplifier input common-mode range at DC
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bench current and bias
* ----------------------------------------------------------------------------
vdd     vdd    0  {vdd}
ibench  vdd    ibias  10u
vcms    vcm    0  {vcm}

* The second amplifier's mirror output drains from vdd, where its diode load
* would hold it about a threshold lower.
xbias   vdd 0 ibias ibias1 vdd vcmi hued_bias

* ----------------------------------------------------------------------------
* Amplifier in unity differential feedback at a swept input common mode
* ----------------------------------------------------------------------------
* The integrating capacitors are open at DC, so ideal sources close the loop
* around a 1 mV differential test source. The error of the loop, the test
* level less the output difference, gives the DC gain at each level.
vicm    icm    0  0.3
vtest   test   0  1m
efbp    inp  icm  vol = '0.5 * (v(test) - v(outp) + v(outn))'
efbn    inn  icm  vol = '-0.5 * (v(test) - v(outp) + v(outn))'
xdut    vdd 0 inp inn outp outn vcm ibias1 hued_ota1

.control
set num_threads=1
dc vicm -0.2 1.2 0.005
let vcmi_v = v(vcmi)[0]
let level  = v(icm)
let output = v(outp) - v(outn)
let gain   = output / (1m - output)
let drift  = abs((v(outp) + v(outn)) / 2 - v(vcm))
let peak   = vecmax(gain)

* The range holds where the DC gain is at least 60 dB, which leaks the
* integrator by about 0.2% a cycle, far inside the band edge of pi/128 at
* OSR 128, and the common-mode feedback holds the outputs within 50 mV of
* vcm. The sweep starts below ground to find the low end, though the
* switches on the summing nodes would forward-bias near -0.4 V.
let inside = (gain ge 1000) * (drift lt 0.05)
let count = length(level)
let index = 0
let low_index = -1
let high_index = -1
while index lt count
  if inside[index] gt 0.5
    if low_index lt 0
      let low_index = index
    end
    let high_index = index
  end
  let index = index + 1
end

if low_index lt 0
  echo "error: no level of the sweep holds the amplifier in its operating point"
else
  let peak_gain_db = db(peak)
  let range_low_v  = level[low_index]
  let range_high_v = level[high_index]
  let margin_high_v = range_high_v - (vcmi_v + 0.25)
  let margin_low_v  = (vcmi_v - 0.25) - range_low_v
  print vcmi_v peak_gain_db range_low_v range_high_v margin_low_v margin_high_v
end
.endc

.end
