* =============================================================================
* vcmi.inc : summing-node level of the amplifier benches
* =============================================================================
* The amplifier benches hold vcmi from a source in place of hued_bias, which
* gives 0.288, 0.301 and 0.275 V at tt, ss_cold and ff_hot.
.param vcmi_level = 0.29
