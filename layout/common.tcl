# =============================================================================
# common.tcl : drawing procedures shared by the layout scripts
# =============================================================================

# -----------------------------------------------------------------------------
# Drawing procedures, all sizes in um
# -----------------------------------------------------------------------------
proc on_grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 with its metal1 pad stretched along x, or along y between strips
proc via1 {x y {along x}} {
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    square via1 $x $y 0.26
}

proc via2 {x y} { square metal3 $x $y 0.40; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.40; square via3 $x $y 0.34 }
proc via4 {x y} { square via4 $x $y 1.2 }

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# Every device gets the generator's guard ring as its tap, contacted on top.
# Gates are contacted below the channel and reach the gate channel under the
# row; drains, sources and the ring reach the channel over the row. The
# offsets below are where the sky130A generator draws the strips, the gate
# pads and the ring for guard 1, topc 0, botc 1.
set pitch_gap 0.6

# Ring contacts outside the outer strips, so that the stubs clear; flags
# left, right or both say which sides.
proc ring_contacts {row x hw ring_y ring flags} {
    foreach side {-1 1} name {left right} {
        if {$name ni $flags && "both" ni $flags} continue
        set edge [expr {$x + $side * ($hw + 0.1)}]
        set rx [expr {$edge - $side * 0.16}]
        rect metal1 [expr {min($edge, $edge - $side * 0.3)}] [expr {$ring_y - 0.13}] [expr {max($edge, $edge - $side * 0.3)}] [expr {$ring_y + 0.115}]
        via1 $rx [expr {$ring_y - 0.01}]
        lappend ::up($row) [list $rx [expr {$ring_y - 0.01}] $ring]
    }
}

# Flags: left, right or both place the ring contact; tie joins a dummy's
# terminals to its own ring, so that it sends no stubs past its neighbours.
proc device {row x y model w l nf sd gates {flags left}} {
    if {[short_fingers $l $nf]} {
        return [short_device $row $x $y $model $w $l $nf $sd $gates $flags]
    }
    set p [expr {$l + 0.29}]
    set hw [expr {$nf * $p / 2.0 + 0.57}]
    if {[string match pfet* $model]} {
        set centre 0.18; set gate_drop 0.32; set hh [expr {$w / 2.0 + 0.655}]; set ring vdd
    } else {
        set centre 0.155; set gate_drop 0.275; set hh [expr {$w / 2.0 + 0.63}]; set ring vss
    }
    box values [on_grid [expr {$x - $hw}]]um [on_grid [expr {$y - $hh}]]um [on_grid [expr {$x - $hw}]]um [on_grid [expr {$y - $hh}]]um
    magic::gencell sky130::sky130_fd_pr__$model d[incr ::devices] w $w l $l nf $nf \
        guard 1 topc 0 botc 1 viagt 100
    set ring_y [expr {$y + $centre + $w / 2.0 + 0.475}]
    set pad_top [expr {$y + $centre - $w / 2.0 - $gate_drop + 0.115}]

    if {"tie" in $flags} {
        # every strip up to the ring, the gate pad across to the first strip
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + ($j - $nf / 2.0) * $p}]
            rect metal1 [expr {$sx - 0.115}] [expr {$y + $centre}] [expr {$sx + 0.115}] $ring_y
        }
        set sx [expr {$x - $nf / 2.0 * $p}]
        rect metal1 [expr {$sx - 0.115}] [expr {$pad_top - 0.23}] [expr {$x - $p / 2.0 + 0.2}] [expr {$y + $centre - $w / 2.0 + 0.1}]
    } else {
        # drains and sources
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$x + ($j - $nf / 2.0) * $p}]
            via1 $sx [expr {$y + $centre}] y
            lappend ::up($row) [list $sx [expr {$y + $centre}] [lindex $sd $j]]
        }

        # gates, pad top kept where the generator put it
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$x + ($i - ($nf - 1) / 2.0) * $p}]
            via1 $gx [expr {$pad_top - 0.13}]
            lappend ::down($row) [list $gx [expr {$pad_top - 0.13}] [lindex $gates $i]]
        }
    }

    ring_contacts $row $x $hw $ring_y $ring $flags

    set ::row_top($row) [expr {max($::row_top($row), $y + $hh + 0.3)}]
    set ::row_bottom($row) [expr {min($::row_bottom($row), $y - $hh - 0.3)}]
    return [expr {$x + $hw}]
}

# Below L = 0.26 um the generator spaces fingers 0.48 um apart and contacts
# the gates alternately under and over the channel. The upper pads are
# strapped in metal1 and brought round the left edge to the lower ones, so
# that every gate still reaches the gate channel from below.
set finger_pitch 0.48

proc short_fingers {l nf} { return [expr {$nf > 1 && $l < 0.26}] }

proc short_device {row x y model w l nf sd gates flags} {
    set p $::finger_pitch
    set hw [expr {$nf * $p / 2.0 + 0.57}]
    if {[string match pfet* $model]} {
        set inset 0.83; set ring vdd
    } else {
        set inset 0.785; set ring vss
    }
    set hh [expr {$w / 2.0 + $inset}]
    set x0 [expr {$x - $hw}]
    set y0 [expr {$y - $hh}]
    set ring_y [expr {$y + $hh}]
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x0]um [on_grid $y0]um
    magic::gencell sky130::sky130_fd_pr__$model d[incr ::devices] w $w l $l nf $nf \
        guard 1 topc 0 botc 1 viagt 100

    # drains and sources
    for {set j 0} {$j <= $nf} {incr j} {
        set sx [expr {$x0 + 0.57 + $j * $p}]
        via1 $sx $y y
        lappend ::up($row) [list $sx $y [lindex $sd $j]]
    }

    # gate straps, lower pads to the gate channel
    set lower [expr {$x0 + 0.81 + (($nf - 1) / 2) * 2 * $p}]
    set upper [expr {$x0 + 0.81 + (($nf - 2) / 2 * 2 + 1) * $p}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.395}] [expr {$lower + 0.145}] [expr {$y0 + 0.625}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$ring_y - 0.625}] [expr {$upper + 0.145}] [expr {$ring_y - 0.395}]
    rect metal1 [expr {$x0 + 0.02}] [expr {$y0 + 0.395}] [expr {$x0 + 0.2}] [expr {$ring_y - 0.395}]
    for {set i 0} {$i < $nf} {incr i 2} {
        set gx [expr {$x0 + 0.81 + $i * $p}]
        via1 $gx [expr {$y0 + 0.495}]
        lappend ::down($row) [list $gx [expr {$y0 + 0.495}] [lindex $gates $i]]
    }

    ring_contacts $row $x $hw $ring_y $ring $flags

    set ::row_top($row) [expr {max($::row_top($row), $y + $hh + 0.3)}]
    set ::row_bottom($row) [expr {min($::row_bottom($row), $y - $hh - 0.3)}]
    return [expr {$x + $hw}]
}

# mirror image of an entry: drains and sources swapped, ring contact right
proc mirror {entry} {
    return [list {*}[lrange $entry 0 3] [lreverse [lindex $entry 4]] [lindex $entry 5] right]
}

proc half_width {entry} {
    lassign $entry model w l nf
    set p [expr {[short_fingers $l $nf] ? $::finger_pitch : $l + 0.29}]
    return [expr {$nf * $p / 2.0 + 0.57}]
}

proc span {entries} {
    set width [expr {-$::pitch_gap}]
    foreach entry $entries { set width [expr {$width + 2 * [half_width $entry] + $::pitch_gap}] }
    return $width
}

# Places a row as segments, each {left entries}; an entry is model w l nf
# {drain and source nets} {gate nets}. Neighbouring PMOS share one n-well,
# since their own wells would sit closer than the well spacing.
proc place_row {row y segments} {
    set ::row_top($row) $y
    set ::row_bottom($row) $y
    set ::up($row) {}
    set ::down($row) {}
    set previous {}
    set previous_right -1e9
    foreach segment $segments {
        lassign $segment x entries
        foreach entry $entries {
            lassign $entry model w
            set hw [half_width $entry]
            if {[string match pfet* $model] && [string match pfet* [lindex $previous 0]] && $x - $previous_right < 2.0} {
                set well [expr {min($w, [lindex $previous 1]) / 2.0 + 0.655 + 0.265}]
                rect nwell [expr {$previous_right - 0.3}] [expr {$y - $well}] [expr {$x + 0.3}] [expr {$y + $well}]
            }
            set previous_right [device $row [expr {$x + $hw}] $y {*}$entry]
            set x [expr {$previous_right + $::pitch_gap}]
            set previous $entry
        }
    }
}

# -----------------------------------------------------------------------------
# Channels: one metal3 track a net, metal2 stubs from the pins
# -----------------------------------------------------------------------------
set track_pitch 0.7

# Nets in first (first_flipped in a gate channel) take the tracks nearest the
# row, in that order, an empty name leaving a track free. A list that starts
# with an empty name keeps the track next to the row free. Nets in quiet go
# farthest out, each behind an empty track. A script that shares tracks
# between alike halves redefines role.
set quiet {}
set first {}
set first_flipped {}

proc role {net} { return $net }

proc nets_of {pins {flip 0}} {
    set roles [lsort -unique [lmap pin $pins {role [lindex $pin 2]}]]
    set first [expr {$flip ? $::first_flipped : $::first}]
    set order {}
    if {[lindex $first 0] eq "" && [llength $first]} { lappend order "" }
    foreach name $first {
        if {$name in $roles || ($name eq "" && [llength $order] && [lindex $order end] ne "")} {
            lappend order $name
        }
    }
    set inputs {}
    foreach name $roles {
        if {$name in $::quiet} {
            lappend inputs "" $name
        } elseif {$name ni $first} {
            lappend order $name
        }
    }
    if {[llength $inputs]} { lappend order "" "" {*}$inputs }
    return $order
}

proc track_index {order net} { return [lsearch -exact $order [role $net]] }

# direction 1 runs the tracks upward from base, -1 downward
# one track per net in the given order; returns the far track's y
proc open_channel {name pins order base direction} {
    foreach net [lsort -unique [lmap pin $pins {lindex $pin 2}]] {
        set ::track($name,$net) [expr {$base + $direction * [track_index $order $net] * $::track_pitch}]
        set ::track_left($name,$net) 1e9
        set ::track_right($name,$net) -1e9
        lappend ::channel_nets($name) $net
    }
    lappend ::channels $name
    return [expr {$base + $direction * ([llength $order] - 1) * $::track_pitch}]
}

proc reach_track {name net x} {
    set ::track_left($name,$net) [expr {min($::track_left($name,$net), $x)}]
    set ::track_right($name,$net) [expr {max($::track_right($name,$net), $x)}]
    lappend ::pin_x($net) $x
}

proc channel {name pins base direction} {
    set far [open_channel $name $pins [nets_of $pins [expr {$direction < 0}]] $base $direction]
    foreach pin $pins {
        lassign $pin x y net
        set ty $::track($name,$net)
        if {$ty > $y} {
            rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
        } else {
            rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.16}]
        }
        via2 $x $ty
        reach_track $name $net $x
    }
    return $far
}

# each row: its gate channel below, the row, its pin channel above
proc stack_row {row segments y} {
    set entries [concat {*}[lmap segment $segments {lindex $segment 1}]]
    set gate_nets [concat {*}[lmap entry $entries {lindex $entry 5}]]
    set tracks [llength [nets_of [lmap net $gate_nets {list 0 0 $net}]]]
    set gate_base [expr {$y + 2.0 + ($tracks - 1) * $::track_pitch}]
    set max_hh 0
    foreach entry $entries { set max_hh [expr {max($max_hh, [lindex $entry 1] / 2.0 + 0.655)}] }
    place_row $row [expr {$gate_base + 2.0 + $max_hh}] $segments
    channel ${row}_gates $::down($row) [expr {$::row_bottom($row) - 1.0}] -1
    return [channel ${row}_pins $::up($row) [expr {$::row_top($row) + 1.0}] 1]
}

# -----------------------------------------------------------------------------
# Spines: one metal4 column a net, near the middle of its pins
# -----------------------------------------------------------------------------
# Metal4 is free over the rows, so a column may cross them; it only has to
# clear the other columns and the landing pads set aside in metal4_used.
set devices 0
set channels {}
set metal4_used {}
set spine_fixed {}

# lowest and highest track of each net over every channel
proc net_spans {} {
    set spans {}
    foreach name $::channels {
        foreach net $::channel_nets($name) {
            set ty $::track($name,$net)
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
            } else {
                dict set spans $net [list $ty $ty]
            }
        }
    }
    return $spans
}

proc metal4_free {x1 y1 x2 y2} {
    foreach used $::metal4_used {
        lassign $used u1 v1 u2 v2
        if {$x1 < $u2 + 0.3 && $x2 > $u1 - 0.3 && $y1 < $v2 + 0.3 && $y2 > $v1 - 0.3} { return 0 }
    }
    return 1
}

proc spine_free {x clear low high} {
    return [metal4_free [expr {$x - $clear}] [expr {$low - 0.4}] [expr {$x + $clear}] [expr {$high + 0.4}]]
}

proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }

# Columns at spine_fixed where given, the rest near the middle of their pins.
# A net in ports is labelled at the top of its column, numbered in that order.
proc place_spines {net_span ports} {
    foreach net [dict keys $net_span] {
        lassign [dict get $net_span $net] low high
        if {[dict exists $::spine_fixed $net]} {
            set x [dict get $::spine_fixed $net]
        } else {
            set xs [lsort -real $::pin_x($net)]
            set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.05) * 0.05}]
            for {set step 0} {$step < 400} {incr step} {
                set x [expr {$middle + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
                if {[spine_free $x 0.17 $low $high]} break
            }
            lappend ::metal4_used [list [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]]
        }
        set ::spine_x($net) $x
        rect metal4 [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]
        if {$net in $ports} {
            box values [on_grid [expr {$x - 0.17}]]um [on_grid [expr {$high - 0.4}]]um [on_grid [expr {$x + 0.17}]]um [on_grid [expr {$high + 0.4}]]um
            label $net center metal4
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# tracks across their pins and their net's column
proc draw_tracks {} {
    foreach name $::channels {
        foreach net $::channel_nets($name) {
            set ty $::track($name,$net)
            set x1 [expr {min($::track_left($name,$net), $::spine_x($net)) - 0.2}]
            set x2 [expr {max($::track_right($name,$net), $::spine_x($net), $x1 + 0.6) + 0.2}]
            rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
            via3 $::spine_x($net) $ty
        }
    }
}

proc write_gds {output} {
    select top cell
    gds write $output
    puts "wrote $output"
}
