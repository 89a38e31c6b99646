# =============================================================================
# dac_logic.tcl : Magic layout of hued_dac_logic
# =============================================================================

set output build/gds/hued_dac_logic.gds
file mkdir [file dirname $output]
load hued_dac_logic -force
box values 0 0 0 0

source layout/common.tcl

# -----------------------------------------------------------------------------
# Track sharing between output channels
# -----------------------------------------------------------------------------
# In the output row, the nets of one channel share tracks with their
# counterparts in the other three, side by side, so that every channel is
# wired alike. The input row keeps a track for each net.
set shared_tracks 0

proc role {net} {
    if {!$::shared_tracks} { return $net }
    if {[regexp {^dac_(p|n|za|zb)_(g|h|g_s1|g_s2)$} $net -> channel local]} { return $local }
    if {[regexp {^dac_(p|n|za|zb)(_b)?$} $net -> channel bar]} { return out$bar }
    set roles {up in1 dn in1 zero in1 dn_b in2 up_b in2 tog_b in2 tog in2}
    if {[dict exists $roles $net]} { return [dict get $roles $net] }
    return $net
}

# -----------------------------------------------------------------------------
# Input row: inverters, zero-code detector, toggle flip-flop
# -----------------------------------------------------------------------------
set inputs {
    {pfet_01v8 1    0.15 1 {up_b vdd}          {up}}
    {nfet_01v8 0.42 0.15 1 {up_b vss}          {up}}
    {pfet_01v8 1    0.15 1 {dn_b vdd}          {dn}}
    {nfet_01v8 0.42 0.15 1 {dn_b vss}          {dn}}
    {pfet_01v8 1.2  0.15 1 {ck_b vdd}          {p2d}}
    {nfet_01v8 0.5  0.15 1 {ck_b vss}          {p2d}}
    {pfet_01v8 1    0.15 1 {xz_p vdd}          {up}}
    {pfet_01v8 1    0.15 1 {vdd xz_p}          {dn}}
    {pfet_01v8 1    0.15 1 {zero_b xz_p}       {up_b}}
    {pfet_01v8 1    0.15 1 {xz_p zero_b}       {dn_b}}
    {nfet_01v8 0.84 0.15 1 {zero_b xz_n1}      {up}}
    {nfet_01v8 0.84 0.15 1 {xz_n1 vss}         {dn}}
    {nfet_01v8 0.84 0.15 1 {zero_b xz_n2}      {up_b}}
    {nfet_01v8 0.84 0.15 1 {xz_n2 vss}         {dn_b}}
    {pfet_01v8 1    0.15 1 {zero vdd}          {zero_b}}
    {nfet_01v8 0.42 0.15 1 {zero vss}          {zero_b}}
    {pfet_01v8 1    0.15 1 {xd_p vdd}          {tog}}
    {pfet_01v8 1    0.15 1 {vdd xd_p}          {zero}}
    {pfet_01v8 1    0.15 1 {d xd_p}            {tog_b}}
    {pfet_01v8 1    0.15 1 {xd_p d}            {zero_b}}
    {nfet_01v8 0.84 0.15 1 {d xd_n1}           {tog}}
    {nfet_01v8 0.84 0.15 1 {xd_n1 vss}         {zero}}
    {nfet_01v8 0.84 0.15 1 {d xd_n2}           {tog_b}}
    {nfet_01v8 0.84 0.15 1 {xd_n2 vss}         {zero_b}}
    {nfet_01v8 0.5  0.15 1 {d master}          {p2d}}
    {pfet_01v8 1    0.15 1 {master d}          {ck_b}}
    {pfet_01v8 2    0.15 1 {master_b vdd}      {master}}
    {nfet_01v8 1    0.15 1 {master_b vss}      {master}}
    {pfet_01v8 0.42 1    1 {master_k vdd}      {master_b}}
    {nfet_01v8 0.42 1    1 {master_k vss}      {master_b}}
    {nfet_01v8 0.42 0.15 1 {master_k master}   {ck_b}}
    {pfet_01v8 0.42 0.15 1 {master master_k}   {p2d}}
    {nfet_01v8 0.5  0.15 1 {master_b tog_b}    {ck_b}}
    {pfet_01v8 1    0.15 1 {tog_b master_b}    {p2d}}
    {pfet_01v8 2    0.15 1 {tog vdd}           {tog_b}}
    {nfet_01v8 1    0.15 1 {tog vss}           {tog_b}}
    {pfet_01v8 0.42 1    1 {slave_k vdd}       {tog}}
    {nfet_01v8 0.42 1    1 {slave_k vss}       {tog}}
    {nfet_01v8 0.42 0.15 1 {slave_k tog_b}     {p2d}}
    {pfet_01v8 0.42 0.15 1 {tog_b slave_k}     {ck_b}}
}

# -----------------------------------------------------------------------------
# Output row: four channels, each a NAND3 and its driver pair
# -----------------------------------------------------------------------------
proc output_channel {name in1 in2} {
    set gate dac_${name}_g
    set half dac_${name}_h
    set s1 dac_${name}_g_s1
    set s2 dac_${name}_g_s2
    set out dac_${name}
    set out_b dac_${name}_b
    return [list \
        [list pfet_01v8 1   0.15 1 [list $gate vdd]        [list $in1]] \
        [list pfet_01v8 1   0.15 1 [list $gate vdd]        [list $in2]] \
        [list pfet_01v8 1   0.15 1 [list $gate vdd]        [list p2d]] \
        [list nfet_01v8 1   0.15 1 [list $gate $s1]        [list $in1]] \
        [list nfet_01v8 1   0.15 1 [list $s1 $s2]          [list $in2]] \
        [list nfet_01v8 1   0.15 1 [list $s2 vss]          [list p2d]] \
        [list pfet_01v8 2.5 0.15 2 [list $out vdd $out]    [list $gate $gate]] \
        [list nfet_01v8 2   0.15 1 [list $out vss]         [list $gate]] \
        [list pfet_01v8 1.2 0.15 1 [list $half vdd]        [list $gate]] \
        [list nfet_01v8 0.5 0.15 1 [list $half vss]        [list $gate]] \
        [list pfet_01v8 2.5 0.15 2 [list $out_b vdd $out_b] [list $half $half]] \
        [list nfet_01v8 2   0.15 1 [list $out_b vss]       [list $half]]]
}

set channel_inputs {p {up dn_b} n {dn up_b} za {zero tog_b} zb {zero tog}}

# -----------------------------------------------------------------------------
# Floorplan, bottom to top
# -----------------------------------------------------------------------------
set channel_width [span [output_channel p up dn_b]]
set channel_gap 1.6
set channel_pitch [expr {$channel_width + $channel_gap}]
set width [expr {4 * $channel_pitch - $channel_gap}]
set input_x [expr {($width - [span $inputs]) / 2.0}]

# The clock and its complement run behind empty tracks, away from the
# flip-flop nodes and the NAND inputs that share the channel.
set quiet {p2d ck_b}
set y [stack_row inputs [list [list $input_x $inputs]] 0]
set quiet {}

# The NAND and inverter outputs take the tracks nearest the row, to keep
# their wiring short. Empty gate tracks keep the NAND inputs off h and p2d.
set shared_tracks 1
set first {h g g_s1 g_s2 out out_b}
set first_flipped {g h "" in1 in2 "" p2d}
set segments {}
set origin {}
set index 0
foreach {name nets} $channel_inputs {
    set x [expr {$index * $channel_pitch}]
    dict set origin $name $x
    lappend segments [list $x [output_channel $name {*}$nets]]
    incr index
}
set y [stack_row outputs $segments [expr {$y + 1.0}]]
set shared_tracks 0

# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
set ports {vdd vss up dn p2d dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b}
set net_span [net_spans]

# Columns in the gaps between channels cross no channel's own tracks. The
# p2d column takes the middle gap, 1 um clear of the others, and a vdd and
# vss pair stands in each outer gap, so that every channel has one beside it.
proc gap_centre {name} { return [expr {[dict get $::origin $name] - $::channel_gap / 2.0}] }

set x [gap_centre za]
lassign [dict get $net_span p2d] low high
dict set spine_fixed p2d $x
lappend metal4_used [list [expr {$x - 1.17}] [expr {$low - 0.4}] [expr {$x + 1.17}] [expr {$high + 0.4}]]

set supply_columns {}
foreach net {vdd vss} side {-0.35 0.35} {
    lassign [dict get $net_span $net] low high
    foreach name {n zb} {
        set x [expr {[gap_centre $name] + $side}]
        lappend metal4_used [list [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]]
    }
    dict set spine_fixed $net [expr {[gap_centre n] + $side}]
    lappend supply_columns $net [expr {[gap_centre zb] + $side}]
}

# Columns of the output row take the same offset in every channel, found
# from the first channel's pins and free in all four.
proc channel_nets {name} {
    lassign [dict get $::channel_inputs $name] in1 in2
    set nets [dict create in1 $in1 in2 $in2]
    foreach local {g h g_s1 g_s2} { dict set nets $local dac_${name}_$local }
    dict set nets out dac_$name
    dict set nets out_b dac_${name}_b
    return $nets
}

proc row_pins {net} {
    set xs {}
    foreach pin [concat $::up(outputs) $::down(outputs)] {
        if {[lindex $pin 2] eq $net} { lappend xs [lindex $pin 0] }
    }
    return $xs
}

set reference [channel_nets p]
foreach local {in1 in2 g h out out_b g_s1 g_s2} {
    set placed {}
    foreach name [dict keys $origin] {
        set net [dict get [channel_nets $name] $local]
        if {[dict exists $placed $net]} continue
        lappend placed $net [dict get $origin $name]
    }
    set start [expr {round([mean [row_pins [dict get $reference $local]]] / 0.05) * 0.05}]
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
        set free 1
        foreach {net x0} $placed {
            lassign [dict get $net_span $net] low high
            if {![spine_free [expr {$x0 + $offset}] 0.17 $low $high]} { set free 0 }
        }
        if {$free} break
    }
    foreach {net x0} $placed {
        set x [expr {$x0 + $offset}]
        lassign [dict get $net_span $net] low high
        dict set spine_fixed $net $x
        lappend metal4_used [list [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]]
    }
}

place_spines $net_span $ports

# second supply columns, each supply track drawn across both
foreach {net x} $supply_columns {
    lassign [dict get $net_span $net] low high
    rect metal4 [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]
    foreach name $channels {
        if {![info exists track($name,$net)]} continue
        set track_left($name,$net) [expr {min($track_left($name,$net), $x)}]
        set track_right($name,$net) [expr {max($track_right($name,$net), $x)}]
        via3 $x $track($name,$net)
    }
}

draw_tracks

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
write_gds $output
quit -noprompt
