# =============================================================================
# demo.toml : configuration of a small datasheet test case
# =============================================================================

include = "signoff/demo.limits.toml"

[[spec]]
name   = "ron"
figure = "switch_ron.input_ron_ohm"
max    = 2000
unit   = "ohm"
