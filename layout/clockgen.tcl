# =============================================================================
# clockgen.tcl : Magic layout of hued_clockgen
# =============================================================================

set output build/gds/hued_clockgen.gds
file mkdir [file dirname $output]
load hued_clockgen -force
box values 0 0 0 0

source layout/common.tcl

# a row with its gate channel below and pin channel above, with extra pins
# from devices outside the row
proc stack {row segments y {extra_gates {}} {extra_pins {}}} {
    set entries [concat {*}[lmap segment $segments {lindex $segment 1}]]
    set gate_nets [concat {*}[lmap entry $entries {lindex $entry 5}]]
    set tracks [llength [nets_of [lmap net $gate_nets {list 0 0 $net}]]]
    set gate_base [expr {$y + 2.0 + $tracks * $::track_pitch}]
    set max_hh 0
    foreach entry $entries { set max_hh [expr {max($max_hh, [lindex $entry 1] / 2.0 + 0.83)}] }
    place_row $row [expr {$gate_base + 2.0 + $max_hh}] $segments
    channel ${row}_gates [concat $::down($row) $extra_gates] [expr {$::row_bottom($row) - 1.0}] -1
    return [channel ${row}_pins [concat $::up($row) $extra_pins] [expr {$::row_top($row) + 1.0}] 1]
}

# -----------------------------------------------------------------------------
# Track order
# -----------------------------------------------------------------------------
# Each net of phase 2 shares a track with its phase 1 counterpart, the two
# lying either side of the axis. The cross-coupled nets and the two clock
# buffer outputs cross the axis and keep their own tracks. Their order is
# reversed between pin and gate channels, so that p1d and p2d (and p1d_b and
# p2d_b) get columns of the same length.
#
# The delay chain and the set gate are weak, so their nets take the tracks
# nearest the row, where stubs and columns are shortest.
set first {set1_b dl1_1 dl1_2 on1 fb1 vss vdd p1d p2d p1d_b p2d_b}
set first_flipped {set1_b dl1_1 dl1_2 on1 fb1 vdd p2d p1d p2d_b p1d_b}
set quiet {lat_rc}
set crossing {p1d p2d p1d_b p2d_b ck1 ck2}

proc role {net} {
    if {$net in $::crossing} { return $net }
    if {[regexp {^(fb|set|dl|on|g|p)2(.*)$} $net -> head tail]} { return ${head}1$tail }
    return $net
}

# -----------------------------------------------------------------------------
# Netlist, phase 2 from the axis outward
# -----------------------------------------------------------------------------
# Phase 1 is the mirror image of phase 2 with 1 and 2 exchanged.
proc phase_logic {k o} {
    return [list \
        [list pfet_01v8 2 0.15 1 [list fb$k vdd] [list p${o}d]] \
        [list nfet_01v8 0.5 0.15 1 [list fb$k vss] [list p${o}d]] \
        [list pfet_01v8 1 0.15 1 [list set${k}_b vdd] [list ck$k]] \
        [list pfet_01v8 1 0.15 1 [list set${k}_b vdd] [list p${o}d_b]] \
        [list pfet_01v8 1 0.15 1 [list set${k}_b vdd] [list fb$k]] \
        [list nfet_01v8 1.5 0.15 1 [list set${k}_b set${k}_s1] [list ck$k]] \
        [list nfet_01v8 1.5 0.15 1 [list set${k}_s1 set${k}_s2] [list p${o}d_b]] \
        [list nfet_01v8 1.5 0.15 1 [list set${k}_s2 vss] [list fb$k]] \
        [list pfet_01v8 2 0.15 1 [list dl${k}_1 vdd] [list set${k}_b]] \
        [list nfet_01v8 0.5 0.3 1 [list dl${k}_1 vss] [list set${k}_b]] \
        [list pfet_01v8 1 0.3 1 [list dl${k}_2 vdd] [list dl${k}_1]] \
        [list nfet_01v8 1 0.15 1 [list dl${k}_2 vss] [list dl${k}_1]] \
        [list pfet_01v8 2 0.15 1 [list on$k vdd] [list dl${k}_2]] \
        [list nfet_01v8 0.5 0.3 1 [list on$k vss] [list dl${k}_2]] \
        [list pfet_01v8 3 0.15 1 [list g$k vdd] [list ck$k]] \
        [list pfet_01v8 3 0.15 1 [list g$k vdd] [list on$k]] \
        [list nfet_01v8 2.5 0.15 1 [list g$k g${k}_s1] [list ck$k]] \
        [list nfet_01v8 2.5 0.15 1 [list g${k}_s1 vss] [list on$k]] \
        [list pfet_01v8 3 0.15 1 [list g${k}d vdd] [list vdd]] \
        [list pfet_01v8 3 0.15 1 [list g${k}d vdd] [list on$k]] \
        [list nfet_01v8 2.5 0.15 1 [list g${k}d g${k}d_s1] [list vdd]] \
        [list nfet_01v8 2.5 0.15 1 [list g${k}d_s1 vss] [list on$k]]]
}

# W = 40 and 11 outputs, W = 8 and 3.5 predrivers, as fingers
proc driver_chain {phase gate} {
    set out [lrepeat 8 ${phase}_h2]
    set out_b [lrepeat 8 ${phase}_l1]
    return [list \
        [list nfet_01v8 2.75 0.15 4 [list vss ${phase}_b vss ${phase}_b vss] [lrange $out_b 0 3]] \
        [list pfet_01v8 5 0.15 8 [list vdd {*}[lrepeat 4 ${phase}_b vdd]] $out_b] \
        [list nfet_01v8 1.75 0.15 2 [list vss ${phase}_l1 vss] [list $gate $gate]] \
        [list pfet_01v8 4 0.15 2 [list vdd ${phase}_l1 vdd] [list $gate $gate]] \
        [list nfet_01v8 2.75 0.15 4 [list vss $phase vss $phase vss] [lrange $out 0 3]] \
        [list pfet_01v8 5 0.15 8 [list vdd {*}[lrepeat 4 $phase vdd]] $out] \
        [list nfet_01v8 1.75 0.15 2 [list vss ${phase}_h2 vss] [list ${phase}_h1 ${phase}_h1]] \
        [list pfet_01v8 4 0.15 2 [list vdd ${phase}_h2 vdd] [list ${phase}_h1 ${phase}_h1]] \
        [list nfet_01v8 0.8 0.15 1 [list ${phase}_h1 vss] [list $gate]] \
        [list pfet_01v8 1.8 0.15 1 [list ${phase}_h1 vdd] [list $gate]]]
}

proc phase_drivers {k} {
    return [concat [driver_chain p$k g$k] [driver_chain p${k}d g${k}d]]
}

proc left_of_axis {entries} { return [lmap entry [lreverse $entries] {mirror $entry}] }

set buffer {
    {pfet_01v8 2 0.15 1 {ck1 vdd} {ck_n}}
    {nfet_01v8 1 0.15 1 {ck1 vss} {ck_n}}
    {pfet_01v8 1 0.15 1 {ck_n vdd} {clk}}
    {nfet_01v8 0.5 0.15 1 {ck_n vss} {clk}}
    {pfet_01v8 4 0.15 1 {ck2 vdd} {ck1}}
    {nfet_01v8 2 0.15 1 {ck2 vss} {ck1}}
}

set latch_path {
    {pfet_01v8 1 0.5 1 {lat_d1 vdd} {lat_rc}}
    {nfet_01v8 0.5 0.5 1 {lat_d1 vss} {lat_rc}}
    {pfet_01v8 1 0.15 1 {lat_d2 vdd} {lat_d1}}
    {nfet_01v8 0.5 0.15 1 {lat_d2 vss} {lat_d1}}
    {pfet_01v8 1 0.15 1 {lat_g vdd} {ck1}}
    {pfet_01v8 1 0.15 1 {lat_g vdd} {lat_d2}}
    {nfet_01v8 1 0.15 1 {lat_g lat_g_s1} {ck1}}
    {nfet_01v8 1 0.15 1 {lat_g_s1 vss} {lat_d2}}
    {pfet_01v8 4 0.15 1 {latch vdd} {lat_g}}
    {nfet_01v8 2 0.15 1 {latch vss} {lat_g}}
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# Drivers in the lower row, gates, delays and the clock buffer in the upper
# one, both mirrored about the axis. The latch path sits at the left end of
# the upper row, its resistor and capacitor beyond it.
set axis 100.0
set half_gap 1.0

set logic_2 [phase_logic 2 1]
set logic_1 [left_of_axis [phase_logic 1 2]]
set drivers_2 [phase_drivers 2]
set drivers_1 [left_of_axis [phase_drivers 1]]

set buffer_half [expr {[span $buffer] / 2.0}]
set logic_left [expr {$axis - $buffer_half - $pitch_gap - [span $logic_1]}]
set latch_left [expr {$logic_left - $pitch_gap - [span $latch_path]}]
set drivers_left [expr {$axis - $half_gap - [span $drivers_1]}]

# resistor upright left of both rows, capacitor left of it
set resistor_x [expr {min($latch_left, $drivers_left) - 3.5}]
set resistor_y 0.0
box values [on_grid $resistor_x]um [on_grid $resistor_y]um [on_grid $resistor_x]um [on_grid $resistor_y]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 r1 l 40
set terminal_x [expr {$resistor_x + 0.74}]
via1 $terminal_x [expr {$resistor_y + 1.65}] y
via1 $terminal_x [expr {$resistor_y + 43.64}] y
set capacitor_x [expr {$resistor_x - 9.0}]

set y [stack drivers [list \
    [list $drivers_left $drivers_1] \
    [list [expr {$axis + $half_gap}] $drivers_2]] \
    3.0 [list [list $terminal_x [expr {$resistor_y + 1.65}] p1d_h1]]]

set y [stack logic [list \
    [list $latch_left $latch_path] \
    [list $logic_left $logic_1] \
    [list [expr {$axis - $buffer_half}] $buffer] \
    [list [expr {$axis + $buffer_half + $pitch_gap}] $logic_2]] \
    [expr {$y + 1.0}] [list [list $terminal_x [expr {$resistor_y + 43.64}] lat_rc]]]

# Capacitor between the lat_rc track and the upper row, 1.34 um of
# metal3 clearance (capm.11) kept to every track.
set capacitor_y [expr {$track(logic_gates,lat_rc) + 1.8}]
box values [on_grid $capacitor_x]um [on_grid $capacitor_y]um [on_grid $capacitor_x]um [on_grid $capacitor_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 5 l 5

# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
set ports {vdd vss clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b latch}
set net_span [net_spans]

# vss through the capacitor's bottom-plate strap, lat_rc onto its top plate
dict set spine_fixed vss [expr {$capacitor_x + 6.6}]
dict set spine_fixed lat_rc [expr {$capacitor_x + 2.7}]
lassign [dict get $net_span vss] low high
lappend metal4_used [list [expr {$capacitor_x + 6.36}] [expr {$low - 0.4}] [expr {$capacitor_x + 6.84}] [expr {$high + 0.4}]]
lappend metal4_used [list [expr {$capacitor_x - 0.2}] [expr {$capacitor_y - 0.2}] [expr {$capacitor_x + 7.1}] [expr {$capacitor_y + 5.6}]]
lassign [dict get $net_span lat_rc] low high
rect metal4 [expr {$capacitor_x + 2.45}] [expr {$low - 0.4}] [expr {$capacitor_x + 2.95}] [expr {$capacitor_y + 1.0}]
lappend metal4_used [list [expr {$capacitor_x + 2.45}] [expr {$low - 0.4}] [expr {$capacitor_x + 2.95}] [expr {$capacitor_y + 1.0}]]

# each phase 1 net and its phase 2 twin mirrored about the axis
set mirror_pairs {}
foreach net [lsort [array names pin_x]] {
    if {![regexp {^(fb|set|dl|on|g|p)1(.*)$} $net -> head tail]} continue
    set twin ${head}2$tail
    lassign [dict get $net_span $net] low high
    lassign [dict get $net_span $twin] low_twin high_twin
    set low [expr {min($low, $low_twin)}]
    set high [expr {max($high, $high_twin)}]
    set start [expr {round([mean $pin_x($net)] / 0.05) * 0.05}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
        set x_twin [expr {2 * $axis - $x}]
        if {$x < $axis - 0.7 && [spine_free $x 0.17 $low $high] && [spine_free $x_twin 0.17 $low $high]} break
    }
    dict set spine_fixed $net $x
    dict set spine_fixed $twin $x_twin
    lappend mirror_pairs $net $twin
    lappend metal4_used [list [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]]
    lappend metal4_used [list [expr {$x_twin - 0.17}] [expr {$low - 0.4}] [expr {$x_twin + 0.17}] [expr {$high + 0.4}]]
}

place_spines $net_span $ports

# Twin tracks span mirror-image ranges, whichever pins reach farther. The
# resistor's pin on p1d_h1 is left out, so p2d_h1 gets no dead end.
foreach {net twin} $mirror_pairs {
    foreach name $channels {
        if {![info exists track($name,$net)] || ![info exists track($name,$twin)]} continue
        if {$name eq "drivers_gates" && $net eq "p1d_h1"} continue
        set left [expr {min($track_left($name,$net), $spine_x($net), 2 * $axis - max($track_right($name,$twin), $spine_x($twin)))}]
        set right [expr {max($track_right($name,$net), $spine_x($net), 2 * $axis - min($track_left($name,$twin), $spine_x($twin)))}]
        set track_left($name,$net) $left
        set track_right($name,$net) $right
        set track_left($name,$twin) [expr {2 * $axis - $right}]
        set track_right($name,$twin) [expr {2 * $axis - $left}]
    }
}

# twins on one track must stay apart
foreach {net twin} $mirror_pairs {
    foreach name $channels {
        if {![info exists track($name,$net)] || ![info exists track($name,$twin)]} continue
        if {$track($name,$net) != $track($name,$twin)} continue
        set right [expr {max($track_right($name,$net), $spine_x($net)) + 0.2}]
        set left [expr {min($track_left($name,$twin), $spine_x($twin)) - 0.2}]
        if {$left - $right < 0.3} { error "$net and $twin overlap in $name" }
    }
}

draw_tracks

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
write_gds $output
quit -noprompt
