# =============================================================================
# integrator1_network.tcl : Magic layout of hued_integrator1_network
# =============================================================================

set output build/gds/hued_integrator1_network.gds
file mkdir [file dirname $output]
load hued_integrator1_network -force
box values 0 0 0 0

source layout/common.tcl

set ports {vdd vss inp inn sump sumn x1p x1n vrefp vrefn vcmi
    p1 p1_b p1d p1d_b p2 p2_b
    dac_p dac_p_b dac_n dac_n_b dac_za dac_za_b dac_zb dac_zb_b}

# -----------------------------------------------------------------------------
# Track order
# -----------------------------------------------------------------------------
# Top plates and summing nodes take the tracks nearest the array and the row,
# one track apart and away from the clock tracks of the gate channel. Every
# gate track runs under the positive half of the row to its port on the left
# edge, and the track next to the row couples near 1 fF into the diffusions
# above it. That track is left free, and the clocks, which move alike every
# cycle, come next, so that the DAC controls, which move with the code, lie
# farthest from the top-plate switches.
set first {top_p "" top_n "" sump "" sumn ""}
set first_flipped {"" p2 p2_b p1 p1_b p1d p1d_b}

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------
# 12 x 6 active units in a ring of dummies, top row first. Every group has
# its centroid at the centre of the array, and a half-turn about the centre
# maps each positive unit onto its negative counterpart.
set cap_pattern {
    N P P N N P P N N P P N
    P N N P P N N P P N N P
    B b A a b a B A B b A a
    A a B b a b A B A a B b
    N P P N N P P N N P P N
    P N N P P N N P P N N P
}
set cap_kinds {
    A {top_p bot_pa}  B {top_p bot_pb}  a {top_n bot_na}  b {top_n bot_nb}
    P {sump  x1p}     N {sumn  x1n}     D {vss   vss}
}
set cap_columns 14
set cap_rows    8

# Bottom plates are at least 1.2 um apart (capm.2b). Rows are 1.24 um apart,
# so that the stubs in the gaps keep 0.4 um from the wide top plates
# (met4.5b). The generator draws the plate 9.62 x 8.16 um about the unit
# centre, the capm offset 0.1 um to the left.
set cap_pitch_x 10.82
set cap_pitch_y 9.40
set plate_x     4.81
set plate_y     4.08

# metal2 bottom tracks under each row, offsets from the row centre
set bottom_offsets {
    bot_pa -1.4  bot_pb -0.7  x1p -0.7  vss 0.0  x1n 0.7  bot_nb 0.7  bot_na 1.4
}

# metal5 top tracks of each core row, counted from the bottom, as offsets
# from the row centre or as gaps (below, above). A track over a row also runs
# over the units of the other net, so each row has at most one, and the rest
# lie in the gaps between rows, where the top plates reach them on metal4
# stubs. The middle gap would need both sides' nets, so it stays empty.
set top_tracks {
    1 {sump  below  sumn  above}
    2 {sumn  below  sump  1.2}
    3 {top_p below  top_n 1.2}
    4 {top_p -1.2   top_n above}
    5 {sumn  -1.2   sump  above}
    6 {sump  below  sumn  above}
}

proc cap_kind {row column} {
    if {$row == 0 || $row == $::cap_rows - 1 || $column == 0 || $column == $::cap_columns - 1} {
        return D
    }
    return [lindex $::cap_pattern [expr {($::cap_rows - 2 - $row) * 12 + $column - 1}]]
}

# Collectors beside the array, offsets from the plate edge: metal1 for
# bottom plates, metal4 for top plates and for the outputs.
proc place_collectors {left right} {
    set ::collector [dict create \
        vss    [list metal1 [expr {$left - 0.8}]] \
        bot_pb [list metal1 [expr {$left - 1.5}]] \
        bot_pa [list metal1 [expr {$left - 2.2}]] \
        top_p  [list metal4 [expr {$left - 3.3}]] \
        bot_nb [list metal1 [expr {$right + 1.5}]] \
        bot_na [list metal1 [expr {$right + 2.2}]] \
        top_n  [list metal4 [expr {$right + 3.3}]] \
        sumn   [list metal4 [expr {$right + 5.1}]] \
        sump   [list metal4 [expr {$right + 6.9}]] \
        x1n    [list metal4 [expr {$right + 8.7}]] \
        x1p    [list metal4 [expr {$right + 10.5}]]]
    foreach net [dict keys $::collector] {
        set ::collector_low($net) 1e9
        set ::collector_high($net) -1e9
    }
}

proc collector_reach {net y} {
    set ::collector_low($net) [expr {min($::collector_low($net), $y)}]
    set ::collector_high($net) [expr {max($::collector_high($net), $y)}]
}

# one track from the collector of net to the farthest via in the row
proc row_track {layer net y xs half} {
    lassign [dict get $::collector $net] kind cx
    set reach [expr {$layer eq "metal2" ? 0.25 : $half}]
    set x1 [expr {min($cx, [tcl::mathfunc::min {*}$xs]) - $reach}]
    set x2 [expr {max($cx, [tcl::mathfunc::max {*}$xs]) + $reach}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    collector_reach $net $y
    if {$layer eq "metal5"} {
        via4 $cx $y
    } elseif {$kind eq "metal1"} {
        via1 $cx $y y
    } else {
        # output: via2 and via3 side by side under the column
        via2 [expr {$cx - 0.35}] $y
        via3 [expr {$cx + 0.35}] $y
        rect metal3 [expr {$cx - 0.55}] [expr {$y - 0.2}] [expr {$cx + 0.55}] [expr {$y + 0.2}]
    }
}

proc cap_array {x0 y0} {
    for {set row 0} {$row < $::cap_rows} {incr row} {
        set y [expr {$y0 + $row * $::cap_pitch_y}]
        set bottom_vias [dict create]
        set top_vias [dict create]
        for {set column 0} {$column < $::cap_columns} {incr column} {
            set x [expr {$x0 + $column * $::cap_pitch_x}]
            set kind [cap_kind $row $column]
            lassign [dict get $::cap_kinds $kind] top bottom
            box values [on_grid [expr {$x - $::plate_x}]]um [on_grid [expr {$y - $::plate_y}]]um \
                [on_grid [expr {$x - $::plate_x}]]um [on_grid [expr {$y - $::plate_y}]]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c[incr ::devices] w 7.76 l 7.76

            # bottom plate down to its metal2 track, right of the capm
            set by [expr {$y + [dict get $::bottom_offsets $bottom]}]
            via2 [expr {$x + 3.7}] $by
            rect metal2 [expr {$x + 3.5}] [expr {$by - 0.15}] [expr {$x + 3.9}] [expr {$by + 0.15}]
            dict lappend bottom_vias $bottom [expr {$x + 3.7}]

            # top plate up to its metal5 track, a dummy's onto its own bottom
            if {$kind eq "D"} {
                rect metal4 [expr {$x + 2.8}] [expr {$y - 0.5}] [expr {$x + 4.4}] [expr {$y + 0.5}]
                continue
            }
            set place [dict get $::top_tracks $row $top]
            set side [expr {$place eq "above" ? 1 : -1}]
            if {$place in {above below}} {
                set ty [expr {$y + $side * $::cap_pitch_y / 2.0}]
                rect metal4 [expr {$x - 1.33}] [expr {$y + $side * 3.0}] [expr {$x - 0.13}] [expr {$ty + $side * 0.6}]
            } else {
                set ty [expr {$y + $place}]
            }
            via4 [expr {$x - 0.73}] $ty
            dict lappend top_vias [list $top $ty] [expr {$x - 0.73}]
        }

        dict for {net xs} $bottom_vias {
            row_track metal2 $net [expr {$y + [dict get $::bottom_offsets $net]}] $xs 0.15
        }
        dict for {track xs} $top_vias {
            row_track metal5 [lindex $track 0] [lindex $track 1] $xs 0.8
        }
    }
}

# Collectors up into the channel above the array. Top plate columns carry on
# as the metal4 columns of their nets.
proc cap_channel {name nets base} {
    set pins [lmap net $nets {list [lindex [dict get $::collector $net] 1] 0 $net}]
    set far [open_channel $name $pins [nets_of $pins] $base 1]
    foreach pin $pins {
        lassign $pin x - net
        set ty $::track($name,$net)
        set low [expr {$::collector_low($net) - 0.6}]
        if {[lindex [dict get $::collector $net] 0] eq "metal1"} {
            rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$ty + 0.16}]
            via1 $x $ty y
            rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.2}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
            via2 $x $ty
        } else {
            rect metal4 [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$ty + 0.6}]
            via3 $x $ty
            dict set ::spine_fixed $net $x
            lappend ::metal4_used [list [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$ty + 0.6}]]
        }
        reach_track $name $net $x
    }
    return $far
}

# -----------------------------------------------------------------------------
# Switches
# -----------------------------------------------------------------------------
# a b en en_b and units of each transmission gate on the positive side, from
# the outer end inward; the negative side is its mirror image about the axis,
# so the summing-node switches of both sides meet at the axis. A switch of
# several units is one device of as many fingers each for its NMOS and PMOS,
# and a vrefp switch has three PMOS fingers a unit.
proc fingers {a b nf} {
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$j % 2 ? $b : $a}] }
    return $strips
}

proc switch_half {side} {
    if {$side eq "p"} {
        set in inp; set high vrefp; set low vrefn
    } else {
        set in inn; set high vrefn; set low vrefp
    }
    set a bot_${side}a
    set b bot_${side}b
    set gates [list \
        $a $high dac_p  dac_p_b  1    $a $high dac_za dac_za_b 1 \
        $a $low  dac_n  dac_n_b  1    $a $low  dac_zb dac_zb_b 1 \
        $a $in   p1d    p1d_b    4    $b $in   p1d    p1d_b    4 \
        $b $high dac_p  dac_p_b  1    $b $high dac_zb dac_zb_b 1 \
        $b $low  dac_n  dac_n_b  1    $b $low  dac_za dac_za_b 1 \
        top_$side vcmi p1 p1_b     1  top_$side vcmi p1 p1_b     1 \
        top_$side sum$side p2 p2_b 1  top_$side sum$side p2 p2_b 1]
    set block {}
    foreach {a b en en_b units} $gates {
        set pf [expr {$b eq "vrefp" ? 3 * $units : $units}]
        lappend block [list nfet_01v8_lvt 3 0.15 $units [fingers $a $b $units] [lrepeat $units $en]]
        lappend block [list pfet_01v8_lvt 4 0.35 $pf [fingers $b $a $pf] [lrepeat $pf $en_b]]
    }
    if {$side eq "n"} {
        set block [lmap entry [lreverse $block] {mirror $entry}]
    }
    return $block
}

# -----------------------------------------------------------------------------
# Floorplan, bottom to top
# -----------------------------------------------------------------------------
set x0 [expr {$plate_x + 4.2}]
set y0 $plate_y
set left_edge [expr {$x0 - $plate_x}]
set right_edge [expr {$x0 + ($cap_columns - 1) * $cap_pitch_x + $plate_x}]
set array_top [expr {$y0 + ($cap_rows - 1) * $cap_pitch_y + $plate_y}]
set centre_x [expr {$x0 + ($cap_columns - 1) * $cap_pitch_x / 2.0}]
set centre_y [expr {$y0 + ($cap_rows - 1) * $cap_pitch_y / 2.0}]

place_collectors $left_edge $right_edge
cap_array $x0 $y0

# output columns end at the array
foreach net {x1p x1n} {
    set x [lindex [dict get $collector $net] 1]
    set low [expr {$collector_low($net) - 0.6}]
    set high [expr {$collector_high($net) + 0.6}]
    rect metal4 [expr {$x - 0.6}] $low [expr {$x + 0.6}] $high
    lappend metal4_used [list [expr {$x - 0.6}] $low [expr {$x + 0.6}] $high]
}

# channel tracks kept 1.34 um from the top row's capm (capm.11)
set y [cap_channel caps {vss bot_pa bot_pb bot_na bot_nb top_p top_n sump sumn} \
    [expr {$array_top + 2.0}]]

set block [concat [switch_half p] [switch_half n]]
set y [stack_row switches [list [list [expr {$centre_x - [span $block] / 2.0}] $block]] $y]

# -----------------------------------------------------------------------------
# Columns and tracks
# -----------------------------------------------------------------------------
# bottom plate columns stand over their collectors, mirrored about the axis
foreach net {bot_pa bot_pb bot_na bot_nb} {
    dict set spine_fixed $net [lindex [dict get $collector $net] 1]
}

set net_span [net_spans]
dict for {net x} $spine_fixed {
    lassign [dict get $net_span $net] low high
    lappend metal4_used [list [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$high + 0.4}]]
}

place_spines $net_span {}

# The p2 switches of the two sides lie either side of the axis, while both
# summing-node columns stand at the right edge. The shorter track is drawn
# on to the left, so that both nodes carry the same length of metal3.
set name switches_pins
set length [expr {$spine_x(sump) - $track_left($name,sump)}]
set track_left($name,sumn) [expr {min($track_left($name,sumn), $spine_x(sumn) - $length)}]

# -----------------------------------------------------------------------------
# Left edge ports
# -----------------------------------------------------------------------------
# The other ports run their tracks on to the left edge. The clocks stay in
# the gate channel, so that no clock column crosses the top plate and
# summing-node tracks over the row.
set left_ports {}
foreach net $ports {
    if {$net in {sump sumn x1p x1n}} continue
    foreach name {switches_gates switches_pins caps} {
        if {![info exists track($name,$net)]} continue
        set track_left($name,$net) 0.2
        lappend left_ports $net $track($name,$net)
        break
    }
}

draw_tracks

foreach {net ty} $left_ports {
    box values 0um [on_grid [expr {$ty - 0.2}]]um 0.4um [on_grid [expr {$ty + 0.2}]]um
    label $net center metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

# -----------------------------------------------------------------------------
# Right edge ports
# -----------------------------------------------------------------------------
# metal3 stubs from the four columns to the right edge, about the array's
# middle, where no other metal3 lies
set edge [expr {[lindex [dict get $collector x1p] 1] + 1.0}]
foreach net {x1p sump sumn x1n} offset {2.1 0.7 -0.7 -2.1} {
    set x [lindex [dict get $collector $net] 1]
    set py [expr {$centre_y + $offset}]
    via3 $x $py
    rect metal3 $x [expr {$py - 0.2}] $edge [expr {$py + 0.2}]
    box values [on_grid [expr {$edge - 0.4}]]um [on_grid [expr {$py - 0.2}]]um \
        [on_grid $edge]um [on_grid [expr {$py + 0.2}]]um
    label $net center metal3
    port make [expr {[lsearch $ports $net] + 1}]
    puts "port $net at y = [on_grid $py] um"
}

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
select top cell
puts "bounding box [box values]"
write_gds $output
quit -noprompt
