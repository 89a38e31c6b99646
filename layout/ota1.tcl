# =============================================================================
# ota1.tcl : Magic layout of hued_ota1
# =============================================================================

set output build/gds/hued_ota1.gds
file mkdir [file dirname $output]
load hued_ota1 -force
box values 0 0 0 0

source layout/common.tcl

# -----------------------------------------------------------------------------
# Device sizes, as in xschem/hued_ota1.sch
# -----------------------------------------------------------------------------
# W is the total width of one device, nf its fingers, mult its copies.
#   name model          W      L     nf  mult
set sizes {
    M0   pfet_01v8_lvt  40     2     4   1
    M1   pfet_01v8_lvt  40     2     4   1
    M2   nfet_01v8      7.14   6     1   1
    M3   pfet_01v8_lvt  20     2     2   1
    M4   nfet_01v8      0.85   4     1   1
    M5   nfet_01v8      3.57   6     1   1
    M6   pfet_01v8_lvt  1      1     1   1
    M7   pfet_01v8_lvt  80     2     8   6
    M8   pfet_01v8_lvt  110    1     11  2
    M9   pfet_01v8_lvt  110    1     11  2
    M10  nfet_01v8      76.6   6     6   1
    M11  nfet_01v8      76.6   6     6   1
    M12  nfet_01v8      8      2     1   1
    M13  nfet_01v8      8      2     1   1
    M14  nfet_01v8      24     0.5   2   1
    M15  nfet_01v8      24     0.5   2   1
    M16  pfet_01v8_lvt  48     0.5   4   1
    M17  pfet_01v8_lvt  48     0.5   4   1
    M18  pfet_01v8_lvt  50     2     5   5
    M19  pfet_01v8_lvt  50     2     5   5
    M20  nfet_01v8      80     0.5   8   1
    M21  nfet_01v8      80     0.5   8   1
    M22  pfet_01v8_lvt  80     2     8   8
    M23  pfet_01v8_lvt  80     2     8   8
    M24  nfet_01v8      14.3   6     1   1
    M25  nfet_01v8_lvt  20     0.5   2   1
    M26  nfet_01v8_lvt  20     0.5   2   1
    M27  pfet_01v8_lvt  8      0.5   1   1
    M28  pfet_01v8_lvt  8      0.5   1   1
    M29  pfet_01v8_lvt  16     0.5   2   1
    M30  nfet_01v8      10.7   2     1   1
    M31  pfet_01v8      0.5    8     1   1
    M32  nfet_01v8      2      6     1   1
    M33  pfet_01v8      1      0.5   1   1
    M34  nfet_01v8      0.5    0.5   1   1
    M35  pfet_01v8      1      0.5   1   1
    M36  nfet_01v8      0.5    0.5   1   1
    M37  pfet_01v8      2      0.5   1   1
    M38  nfet_01v8      1      0.5   1   1
    M39  nfet_01v8      0.5    0.5   1   1
    R1   res_high_po    0.35   50    1   1
    R2   res_high_po    0.35   50    1   1
    R3   res_high_po    2.85   4     1   1
    R4   res_high_po    2.85   4     1   1
    C1   cap_mim_m3_1   28     28    1   1
    C2   cap_mim_m3_1   28     28    1   1
    C3   cap_mim_m3_1   20.85  4.85  1   1
    C4   cap_mim_m3_1   20.85  4.85  1   1
}
foreach {name model w l nf mult} $sizes {
    set size($name) [list $model $w $l $nf $mult]
}

proc model_of {name} { return [lindex $::size($name) 0] }
proc length_of {name} { return [lindex $::size($name) 2] }
proc fingers_of {name} { return [lindex $::size($name) 3] }
proc copies_of {name} { return [lindex $::size($name) 4] }
proc finger_width {name} {
    lassign $::size($name) model w l nf
    return [format %.2f [expr {double($w) / $nf}]]
}

# one generator device of a table entry
proc part {name sd gates {flags left}} {
    return [list [model_of $name] [finger_width $name] [length_of $name] [fingers_of $name] $sd $gates $flags]
}

# diffusions of a device with the outer net at both ends
proc alternate {outer inner nf} {
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$j % 2 ? $inner : $outer}] }
    return $strips
}

# a mirror unit: source on the outer diffusions, one gate net
proc unit {name drain source gate {flags left}} {
    set nf [fingers_of $name]
    return [part $name [alternate $source $drain $nf] [lrepeat $nf $gate] $flags]
}

# -----------------------------------------------------------------------------
# Two halves
# -----------------------------------------------------------------------------
set twins {fold1 fold2 x1 x2 top1 top2 outp outn inp inn zero1 zero2}
foreach {one other} $twins { set twin($one) $other; set twin($other) $one }

proc twin {net} { return [expr {[info exists ::twin($net)] ? $::twin($net) : $net}] }

# the same device seen in the mirror, each net taken by its twin
proc reflect {entry} {
    lassign $entry model w l nf sd gates flags
    set flags [lmap flag $flags {expr {$flag eq "left" ? "right" : ($flag eq "right" ? "left" : $flag)}}]
    return [list $model $w $l $nf [lmap net [lreverse $sd] {twin $net}] [lmap net [lreverse $gates] {twin $net}] $flags]
}

proc reflected {entries} { return [lmap entry [lreverse $entries] {reflect $entry}] }

# left, centre and right groups about the axis at x = 0
proc about_axis {left centre right} {
    set half [expr {[llength $centre] ? [span $centre] / 2.0 + $::pitch_gap : $::pitch_gap / 2.0}]
    set segments {}
    if {[llength $left]} { lappend segments [list [expr {-$half - [span $left]}] $left] }
    if {[llength $centre]} { lappend segments [list [expr {-[span $centre] / 2.0}] $centre] }
    if {[llength $right]} { lappend segments [list $half $right] }
    return $segments
}

# -----------------------------------------------------------------------------
# Matched groups
# -----------------------------------------------------------------------------
# Fixed sinks M10 and M11 share one diffusion, their drains alternating
# fold1 and fold2 so that the group is its own mirror image.
proc sink_pair {} {
    set nf [expr {2 * [fingers_of M10]}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$j % 2 == 0 ? "vss" : ($j % 4 == 1 ? "fold1" : "fold2")}]
    }
    return [list [model_of M10] [finger_width M10] [length_of M10] $nf $strips [lrepeat $nf vbn] both]
}

# Input pair in one diffusion: finger pairs round each drain alternate
# between M8 and M9 (common centroid), with the tail between pairs and one
# dummy finger at each end tied to the tail on all terminals.
proc input_pair {} {
    set pairs [expr {[fingers_of M8] * [copies_of M8]}]
    set strips {tail tail}
    set gates {tail}
    for {set k 0} {$k < $pairs} {incr k} {
        set side [expr {$k % 2 ? {fold2 inn} : {fold1 inp}}]
        lappend strips [lindex $side 0] tail
        lappend gates [lindex $side 1] [lindex $side 1]
    }
    lappend strips tail
    lappend gates tail
    return [list [model_of M8] [finger_width M8] [length_of M8] [llength $gates] $strips $gates both]
}

# common-mode pair ABBA
proc sense_pair {} {
    set nf [expr {2 * [fingers_of M25]}]
    return [list [model_of M25] [finger_width M25] [length_of M25] $nf \
        {pa common pb common pa} {sense vcm vcm sense} both]
}

# -----------------------------------------------------------------------------
# Rows, bottom to top
# -----------------------------------------------------------------------------
# Fixed sinks with the sink group's diode and mirrors
set sinks_left [list [unit M24 common vss vbn] [unit M2 vbn vss vbn]]
set sinks_right [list [unit M5 vcp vss vbn right] [unit M32 kick_sense vss vbn right]]

# Controlled sinks either side of their diode on the axis, then the NMOS
# cascodes and output drivers, the common-mode pair outside
set controlled_sink [unit M12 fold1 vss vcmfb]
set controlled [list $controlled_sink [unit M30 vcmfb vss vcmfb both] [reflect $controlled_sink]]
set cascode_half [list [unit M20 outp vss x1] [unit M14 x1 fold1 vcn]]
set cascodes_left [concat [list \
    [unit M38 ibias vss kick] [unit M39 vcp vss kick] [unit M4 vcn vss vcn]] $cascode_half]
set cascodes_right [concat [reflected $cascode_half] [list \
    [sense_pair] [unit M36 kick vss kick_b right] [unit M34 kick_b vss kick_sense right]]]

# PMOS cascodes beside the input pair, start-up and common-mode loads outside
set input_left [list \
    [unit M31 kick_sense vdd vss] [unit M33 kick_b vdd kick_sense] [unit M35 kick vdd kick_b] \
    [unit M37 vbn vdd kick_b] [unit M27 pa vdd pa] [unit M16 x1 top1 vcp]]
set input_right [list \
    [reflect [lindex $input_left end]] [unit M28 pb vdd pb right] [unit M29 vcmfb vdd pb right] \
    [unit M6 vcp vdd vcp right]]

# Mirrors on ibias, interleaved unit by unit over four rows. Each row is its
# own mirror image with top1 and top2, outp and outn exchanged.
proc mirror_row {left centre} {
    set left [lmap name $left {
        unit $name [dict get {M7 tail M18 top1 M19 top2 M22 outp M23 outn} $name] vdd ibias
    }]
    return [about_axis $left $centre [reflected $left]]
}
set reference [list [unit M0 ibias vdd ibias both]]
set sink_bias [list [unit M1 vbn vdd ibias both]]
set cascode_bias [list [unit M3 vcn vdd ibias both]]

# -----------------------------------------------------------------------------
# Capacitors and resistors, below the rows
# -----------------------------------------------------------------------------
# Each half, from the axis out: the bypass capacitor with the sense resistor
# over it, the Miller capacitor, and the nulling resistor. The right half is
# the mirror image of the left. Coordinates are device centres on the left.
# The sense resistor is two series segments of half its length, which keeps
# it no taller than the Miller capacitor; LVS merges them back into one.
# The bypass capacitor's inner edge stays put as it grows, and the Miller
# capacitor and the nulling resistor move out by its growth.
set bypass_half [expr {[finger_width C3] / 2.0}]
set growth      [expr {2 * $bypass_half - 4.85}]
set bypass_x    [expr {-2.875 - $bypass_half}]
set sense_x     {-2.6 -5.1}
set sense_y     6.5
set miller_x    [expr {-22.03 - $growth}]
set miller_y    21.2
set nulling_x   [expr {-40.2 - $growth}]
set nulling_y   10.0

proc place {cell name x y flip args} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__$cell $name {*}$args
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc landing {x y} {
    via1 $x $y y
    square metal2 $x $y 0.5
}

set band_pins {}
set segment [expr {[length_of R1] / 2.0}]
foreach side {-1 1} suffix {p n} {
    set out out$suffix
    set x_node [expr {$side < 0 ? "x1" : "x2"}]
    set flip [expr {$side > 0}]

    # bypass capacitor, bottom plate on the axis side
    set cx [expr {$side * -$bypass_x}]
    set c [lindex {C3 C4} $flip]
    place cap_mim_m3_1 $c [expr {$cx - $bypass_half - 0.93}] 0 $flip w [finger_width $c] l [length_of $c]
    lappend band_pins [list [expr {$cx - $side * ($bypass_half + 0.67)}] 2.6 metal4 sense]

    # sense resistor: inner segment from the bypass bottom plate, outer
    # segment down onto the bypass top plate, joined at the top
    set r [lindex {R1 R2} $flip]
    lassign [lmap x $sense_x {expr {$side * -$x}}] inner outer
    foreach rx [list $inner $outer] index {a b} {
        place res_high_po_0p35 $r$index [expr {$rx - 0.74}] $sense_y 0 l $segment
    }
    set low [expr {$sense_y + 1.645}]
    set high [expr {$sense_y + $segment + 3.645}]
    rect metal1 [expr {min($inner, $outer) - 0.125}] [expr {$high - 0.15}] [expr {max($inner, $outer) + 0.125}] [expr {$high + 0.15}]

    set plate_x [expr {$cx - $side * ($bypass_half - 0.125)}]
    landing $inner $low
    rect metal2 [expr {$inner - 0.14}] 2.35 [expr {$inner + 0.14}] $low
    rect metal2 [expr {min($inner, $plate_x) - 0.25}] 2.35 [expr {max($inner, $plate_x) + 0.25}] 2.85
    via2 $plate_x 2.6

    landing $outer $low
    via2 $outer $low
    via3 $outer $low
    square metal3 $outer $low 0.6
    rect metal4 [expr {$outer - 0.25}] 3.5 [expr {$outer + 0.25}] [expr {$low + 0.25}]

    # Miller capacitor, bottom plate outward, top plate strapped to the bypass top
    set mx [expr {$side * -$miller_x}]
    set m [lindex {C1 C2} $flip]
    place cap_mim_m3_1 $m [expr {$mx - 14.93}] [expr {$miller_y - 14.2}] [expr {!$flip}] \
        w [finger_width $m] l [length_of $m]
    set strap [expr {$cx + $side * ($bypass_half + 0.175)}]
    rect metal4 [expr {$strap - 0.25}] 2.0 [expr {$strap + 0.25}] [expr {$miller_y - 12.0}]
    lappend band_pins [list [expr {$mx - $side * 12.0}] $miller_y metal4 $out]

    # nulling resistor, zero end onto the Miller bottom plate
    set nx [expr {$side * -$nulling_x}]
    set n [lindex {R3 R4} $flip]
    place res_high_po_2p85 $n [expr {$nx - 1.99}] $nulling_y 0 l [length_of $n]
    set zero_y [expr {$nulling_y + 1.645}]
    set edge [expr {$mx + $side * 14.67}]
    landing $nx $zero_y
    rect metal2 [expr {min($nx, $edge) - 0.14}] [expr {$zero_y - 0.14}] [expr {max($nx, $edge) + 0.14}] [expr {$zero_y + 0.14}]
    square metal2 $edge $zero_y 0.5
    via2 $edge $zero_y
    lappend band_pins [list $nx [expr {$nulling_y + [length_of $n] + 3.645}] metal2 $x_node]
}

# C3 and C4 share the sense node through their bottom plates
rect metal3 -2.0 0.3 2.0 1.2
box values -2.0um 0.3um 2.0um 1.2um
label sense center metal3

# Band pins up to a channel of their own: metal2 stubs from the resistors,
# metal4 columns from the capacitor plates
proc band_channel {name pins base} {
    set nets [lmap pin $pins {list 0 0 [lindex $pin 3]}]
    set far [open_channel $name $nets [nets_of $nets] $base 1]
    foreach pin $pins {
        lassign $pin x y layer net
        set ty $::track($name,$net)
        if {$layer eq "metal4"} {
            rect metal4 [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$ty + 0.2}]
            lappend ::metal4_used [list [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$ty + 0.2}]]
            via3 $x $ty
        } else {
            via1 $x $y y
            rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
            via2 $x $ty
        }
        reach_track $name $net $x
    }
    return $far
}

set band_top [expr {max($sense_y + $segment + 5.6, $miller_y + 14.2)}]
set y [band_channel band $band_pins [expr {$band_top + 1.0}]]

# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
set y [stack_row sinks [about_axis $sinks_left [list [sink_pair]] $sinks_right] [expr {$y + 1.0}]]
set y [stack_row cascodes [about_axis $cascodes_left $controlled $cascodes_right] [expr {$y + 1.0}]]
set y [stack_row input [about_axis $input_left [list [input_pair]] $input_right] [expr {$y + 1.0}]]

set mirror_rows [list \
    [list {M22 M23 M18 M7} $reference] [list {M23 M22 M19 M7} $sink_bias] \
    [list {M22 M23 M18 M7} $cascode_bias] [list {M23 M22 M19 M18} {}]]

# every copy of the schematic's multipliers drawn once
foreach group {{M7} {M18 M19} {M22 M23}} {
    set drawn 0
    foreach row $mirror_rows {
        foreach name [lindex $row 0] { if {$name in $group} { incr drawn 2 } }
    }
    if {$drawn != [tcl::mathop::+ {*}[lmap name $group {copies_of $name}]]} {
        error "mirror rows draw $drawn units of $group"
    }
}

set index 0
foreach row $mirror_rows {
    set y [stack_row mirror[incr index] [mirror_row {*}$row] [expr {$y + 1.0}]]
}
set core_top [expr {$y + 0.6}]

# -----------------------------------------------------------------------------
# Spines
# -----------------------------------------------------------------------------
set ports {vdd vss inp inn outp outn vcm ibias}
set joining {outp outn inp inn}
set net_span [net_spans]

# Supplies, vcm and ibias reach the top edge. Each pair of joining ports
# gets two metal5 lines, the first at the higher of the pair's lowest
# tracks and the second 3.2 um above it, so that the lines keep their spacing.
foreach net {vdd vss vcm ibias} {
    lassign [dict get $net_span $net] low high
    dict set net_span $net [list $low [expr {$core_top - 0.4}]]
}
set port_y {}
foreach {positive negative} {outp outn inp inn} {
    lassign [dict get $net_span $positive] low high
    lassign [dict get $net_span $negative] low_n high_n
    set line [expr {max($low, $low_n)}]
    dict set port_y $positive $line
    dict set port_y $negative [expr {$line + 3.2}]
    dict set net_span $positive [list $low [expr {max($high, $line)}]]
    dict set net_span $negative [list $low_n [expr {max($high_n, $line + 3.2)}]]
}

# differential nets first, their columns mirrored about the axis with
# 0.87 um kept clear, 1.2 um for the joining ports, whose columns carry a
# 1.6 um pad
set mirror_pairs {}
foreach {positive negative} {inp inn outp outn fold1 fold2 x1 x2 top1 top2} {
    lassign [dict get $net_span $positive] low high
    lassign [dict get $net_span $negative] low_n high_n
    set low [expr {min($low, $low_n)}]
    set high [expr {max($high, $high_n)}]
    set clear [expr {$positive in $joining ? 1.2 : 0.87}]
    set reach [expr {$positive in $joining ? 1.2 : 0.4}]
    set start [expr {round([mean $pin_x($positive)] / 0.05) * 0.05}]
    if {$start > -1.0} { set start -1.0 }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
        if {$x < -1.0 && [spine_free $x $clear [expr {$low - $reach + 0.4}] [expr {$high + $reach - 0.4}]]
            && [spine_free [expr {-$x}] $clear [expr {$low - $reach + 0.4}] [expr {$high + $reach - 0.4}]]} break
    }
    dict set spine_fixed $positive $x
    dict set spine_fixed $negative [expr {-$x}]
    lappend mirror_pairs $positive $negative
    foreach column [list $x [expr {-$x}]] {
        lappend metal4_used [list [expr {$column - $clear}] [expr {$low - $reach}] [expr {$column + $clear}] [expr {$high + $reach}]]
    }
}

place_spines $net_span {}

# mirrored nets' tracks span mirror-image ranges
foreach {positive negative} $mirror_pairs {
    foreach name $channels {
        if {![info exists track($name,$positive)] || ![info exists track($name,$negative)]} continue
        set left [expr {min($track_left($name,$positive), $spine_x($positive), -max($track_right($name,$negative), $spine_x($negative)))}]
        set right [expr {max($track_right($name,$positive), $spine_x($positive), -min($track_left($name,$negative), $spine_x($negative)))}]
        set track_left($name,$positive) $left
        set track_right($name,$positive) $right
        set track_left($name,$negative) [expr {-$right}]
        set track_right($name,$negative) [expr {-$left}]
    }
}

draw_tracks

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
select top cell
lassign [box values] left_edge
set left_edge [expr {$left_edge * 0.005}]

proc port_label {net x1 y1 x2 y2 layer} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net center $layer
    port make [expr {[lsearch $::ports $net] + 1}]
}

# joining ports: metal5 from the column to a metal4 pad left of the cell
set left_edge [expr {$left_edge - 2.0}]
foreach net $joining {
    set line [dict get $port_y $net]
    set x $spine_x($net)
    square metal4 $x $line 1.6
    via4 $x $line
    rect metal5 $left_edge [expr {$line - 0.8}] [expr {$x + 0.8}] [expr {$line + 0.8}]
    set pad [expr {$left_edge + 0.8}]
    square metal4 $pad $line 1.6
    via4 $pad $line
    port_label $net $left_edge [expr {$line - 0.8}] [expr {$left_edge + 1.6}] [expr {$line + 0.8}] metal4
    puts "port $net at y [format %.2f $line]"
}

foreach net {vdd vss vcm ibias} {
    set x $spine_x($net)
    port_label $net [expr {$x - 0.17}] [expr {$core_top - 1.2}] [expr {$x + 0.17}] [expr {$core_top - 0.4}] metal4
}

# internal nets by their schematic names
foreach net {fold1 fold2 x1 x2 tail vcmfb vbn vcp vcn top1 top2 common pa pb} {
    lassign [dict get $net_span $net] low high
    set x $spine_x($net)
    box values [on_grid [expr {$x - 0.17}]]um [on_grid [expr {$low - 0.4}]]um [on_grid [expr {$x + 0.17}]]um [on_grid [expr {$low + 0.4}]]um
    label $net center metal4
}

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
write_gds $output
quit -noprompt
