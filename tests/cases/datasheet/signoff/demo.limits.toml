# =============================================================================
# demo.limits.toml : rows of a small datasheet test case
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {vcm = 0.9, vrefp = 1.4, vrefn = 0.4}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"
params  = {vcm = 0.9, vrefp = 1.4, vrefn = 0.4}

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 105
res     = "low"
cap     = "low"
params  = {vcm = 0.9, vrefp = 1.4, vrefn = 0.4}

[[spec]]
name   = "delay"
figure = "quantizer_decision.time_ns"
max    = 4
unit   = "ns"

[[spec]]
name   = "margin"
figure = "integrator1_loop.phase_margin_deg"
min    = 55
unit   = "deg"

[[spec]]
name      = "offset"
figure    = "quantizer_offset.upper_mv"
max       = 8
unit      = "mV"
samples   = 30
statistic = "sigma"

[[spec]]
name    = "power"
figure  = "modulator_dc.power_mw"
max     = 5
unit    = "mW"
corners = ["tt"]
reason  = "stated at 1.8 V and 27 C"

[[spec]]
name   = "sndr"
figure = "model.sndr_db"
min    = 78
unit   = "dB"

[[spec]]
name    = "sndr_stretch"
figure  = "model.sndr_db"
min     = 84
unit    = "dB"
stretch = true
