# =============================================================================
# tgate.tcl : Magic layout of hued_tgate
# =============================================================================

set output build/gds/hued_tgate.gds
file mkdir [file dirname $output]
load hued_tgate -force
box values 0 0 0 0

source layout/common.tcl

# -----------------------------------------------------------------------------
# Switch row
# -----------------------------------------------------------------------------
set switch {
    {nfet_01v8_lvt 3 0.15 1 {a b} {en}}
    {pfet_01v8_lvt 4 0.35 1 {b a} {en_b}}
}
stack_row switch [list [list 0 $switch]] 0

# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
place_spines [net_spans] {vdd vss a b en en_b}
draw_tracks

write_gds $output
quit -noprompt
