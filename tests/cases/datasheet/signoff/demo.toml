# =============================================================================
# demo.toml : configuration of a small datasheet test case
# =============================================================================

include = "signoff/demo.limits.toml"

[[spec]]
name   = "ron"
figure = "switch_ron.input_ron_ohm"
max    = 2000
unit   = "ohm"

[[spec]]
name      = "amp_offset_sigma"
figure    = "ota1_offset.offset_mv"
unit      = "mV"
stretch   = true
samples   = 30
statistic = "sigma"

[[spec]]
name      = "amp_offset_mean"
figure    = "ota1_offset.offset_mv"
unit      = "mV"
stretch   = true
samples   = 30
statistic = "mean"

[[goal]]
figure = "spec.amp_offset_sigma"
max    = 1.67
