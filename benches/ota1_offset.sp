* ota1_offset : first amplifier input-referred offset at DC
* ============================================================================
* ota1_offset.sp : first amplifier offset in its integrator's operating point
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
* Amplifier in unity differential feedback
* ----------------------------------------------------------------------------
* At DC the integrating capacitors are open, so ideal sources close the loop.
* Each input sits at vcmi plus half the output difference of the opposite
* sign, which pins the input common mode to vcmi whatever the output common
* mode, and the output difference then equals the offset of a source in
* series with inp.
xdut    vdd 0 inp inn outp outn vcm ibias1 hued_ota1
efbp    inp  vcmi  outn outp  0.5
efbn    inn  vcmi  outp outn  0.5

.control
set num_threads=1
save outp outn vcmi vcm inp inn
op

let offset_mv   = 1e3 * (v(outp) - v(outn))
let output_cm_v = (v(outp) + v(outn)) / 2
let input_cm_v  = (v(inp) + v(inn)) / 2
let vcmi_v      = v(vcmi)
print output_cm_v input_cm_v vcmi_v

* A railed output or a common mode off vcm is no operating point of the
* integrator, so the offset is not printed then.
if abs(output_cm_v - v(vcm)) > 0.05 or abs(offset_mv) > 50
  echo "error: amplifier not in its operating point"
else
  print offset_mv
end
.endc

.end
