# =============================================================================
# quantizer.tcl : Magic layout of hued_quantizer
# =============================================================================

set output build/gds/hued_quantizer.gds
file mkdir [file dirname $output]
load hued_quantizer -force
box values 0 0 0 0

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

# Flags: left, right or both place the ring contact; tie joins a dummy's
# terminals to its own ring, so that it sends no stubs past its neighbours.
proc device {row x y model w l nf sd gates {flags left}} {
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

    # tap ring, contacted outside the outer strips so the stubs clear
    foreach side {-1 1} name {left right} {
        if {$name ni $flags && "both" ni $flags} continue
        set edge [expr {$x + $side * ($hw + 0.1)}]
        set rx [expr {$edge - $side * 0.16}]
        rect metal1 [expr {min($edge, $edge - $side * 0.3)}] [expr {$ring_y - 0.13}] [expr {max($edge, $edge - $side * 0.3)}] [expr {$ring_y + 0.115}]
        via1 $rx [expr {$ring_y - 0.01}]
        lappend ::up($row) [list $rx [expr {$ring_y - 0.01}] $ring]
    }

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
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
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

# The comparator nets that join a drain to a gate take the tracks nearest
# the row, for short stubs and columns. The preamplifier and latch outputs
# come first, each pair followed by an empty track, and in the opposite order
# in the gate channel, so that lengths and neighbours even out between the
# two sides.
#
# The top plates are the comparator inputs. Their tracks go farthest from the
# pins, past three empty tracks and one apart, so that no other stub crosses
# them and no switching track runs beside them.
#
# Tracks are shared by role: a net of the upper comparator or network and its
# counterpart in the lower one lie side by side on one track, so both halves
# are wired alike.
set quiet {inp inn}
set first {fn fp "" outn outp "" reset_b set_b hold_n hold_p latch_b}
set first_flipped {fp fn "" outp outn "" set_b reset_b hold_p hold_n latch_b}

proc role {net} {
    if {[regexp {^[ul]_(.*)$} $net -> local]} { return $local }
    if {[regexp {^(botx|botr)_[ul]([pn])$} $net -> kind half]} { return ${kind}_$half }
    set roles {top_un inp top_up inn up q up_b qb top_lp inp top_ln inn dn q dn_b qb}
    if {[dict exists $roles $net]} { return [dict get $roles $net] }
    return $net
}

proc nets_of {pins {flip 0}} {
    set roles [lsort -unique [lmap pin $pins {role [lindex $pin 2]}]]
    set first [expr {$flip ? $::first_flipped : $::first}]
    set order {}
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

# -----------------------------------------------------------------------------
# Comparator netlist, one row each
# -----------------------------------------------------------------------------
# The input pair is two mirrored two-finger devices in ABBA order, each with
# the tail in its middle diffusion, so that fp and fn both have two end
# diffusions and two stubs. A dummy on either side of each device gives fp
# and fn the same neighbours. The stages that carry fp, outp and set_b lie
# left of the pair as the mirror image of those that carry fn, outn and
# reset_b on the right.
proc comparator {prefix inp inn q qb} {
    set n [dict create inp $inp inn $inn q $q qb $qb latch latch vdd vdd vss vss]
    foreach local {fp fn tail1 tail2 outp outn latch_b set_b reset_b hold_n hold_p stack_n stack_p} {
        dict set n $local ${prefix}_$local
    }
    set pair {
        {nfet_01v8 2 1 1 {vss vss} {vss} {both tie}}
        {nfet_01v8 2 1 2 {fp tail1 fn} {inp inn} both}
        {nfet_01v8 2 1 1 {vss vss} {vss} {both tie}}
        {nfet_01v8 2 1 2 {fn tail1 fp} {inn inp} both}
        {nfet_01v8 2 1 1 {vss vss} {vss} {both tie}}
    }
    set negative {
        {pfet_01v8 1 0.15 1 {fn vdd} {latch}}
        {nfet_01v8 4 0.3 1 {outn vss} {fn}}
        {nfet_01v8 2 0.15 1 {outn vss} {outp}}
        {pfet_01v8 4 0.15 1 {outn tail2} {outp}}
        {pfet_01v8 2 0.15 1 {reset_b vdd} {outn}}
        {nfet_01v8 0.42 0.15 1 {reset_b vss} {outn}}
        {pfet_01v8 1 0.15 1 {hold_p vdd} {reset_b}}
        {pfet_01v8 1 0.15 1 {hold_p vdd} {hold_n}}
        {nfet_01v8 1 0.15 1 {hold_p stack_p} {reset_b}}
        {nfet_01v8 1 0.15 1 {stack_p vss} {hold_n}}
        {pfet_01v8 2 0.15 1 {qb vdd} {hold_n}}
        {nfet_01v8 1 0.15 1 {qb vss} {hold_n}}
    }
    set positive {
        {pfet_01v8 1 0.15 1 {fp vdd} {latch}}
        {nfet_01v8 4 0.3 1 {outp vss} {fp}}
        {nfet_01v8 2 0.15 1 {outp vss} {outn}}
        {pfet_01v8 4 0.15 1 {outp tail2} {outn}}
        {pfet_01v8 2 0.15 1 {set_b vdd} {outp}}
        {nfet_01v8 0.42 0.15 1 {set_b vss} {outp}}
        {pfet_01v8 1 0.15 1 {hold_n vdd} {set_b}}
        {pfet_01v8 1 0.15 1 {hold_n vdd} {hold_p}}
        {nfet_01v8 1 0.15 1 {hold_n stack_n} {set_b}}
        {nfet_01v8 1 0.15 1 {stack_n vss} {hold_p}}
        {pfet_01v8 2 0.15 1 {q vdd} {hold_p}}
        {nfet_01v8 1 0.15 1 {q vss} {hold_p}}
    }
    set positive [lmap entry [lreverse $positive] {mirror $entry}]
    set inner_left {
        {pfet_01v8 1 0.15 1 {latch_b vdd} {latch}}
        {nfet_01v8 2 0.15 1 {latch_b vss} {latch}}
    }
    set inner_right {
        {pfet_01v8 4 0.15 1 {tail2 vdd} {latch_b}}
        {nfet_01v8 1 0.5 1 {tail1 vss} {latch}}
    }

    set parts {}
    foreach part [list $positive $inner_left $pair $inner_right $negative] {
        set entries {}
        foreach row $part {
            lassign $row model w l nf sd gates flags
            set sd_nets {}
            foreach net $sd { lappend sd_nets [dict get $n $net] }
            set gate_nets {}
            foreach net $gates { lappend gate_nets [dict get $n $net] }
            set entry [list $model $w $l $nf $sd_nets $gate_nets]
            if {$flags ne ""} { lappend entry $flags }
            lappend entries $entry
        }
        lappend parts $entries
    }
    return $parts
}

# Segments of a comparator whose input pair is centred on x. The clock and
# tail devices sit either side of the pair, padded to the wider group, so
# that the two halves are exact mirror images about x.
proc comparator_segments {parts x} {
    lassign $parts positive inner_left pair inner_right negative
    set half [expr {[span $pair] / 2.0 + $::pitch_gap}]
    set inner [expr {max([span $inner_left], [span $inner_right]) + $::pitch_gap}]
    return [list \
        [list [expr {$x - $half - $inner - [span $positive]}] $positive] \
        [list [expr {$x - $half - [span $inner_left]}] $inner_left] \
        [list [expr {$x - [span $pair] / 2.0}] $pair] \
        [list [expr {$x + $half}] $inner_right] \
        [list [expr {$x + $half + $inner}] $negative]]
}

proc comparator_span {parts} {
    lassign $parts positive inner_left pair inner_right negative
    return [expr {[span $pair] + 2 * (max([span $inner_left], [span $inner_right]) + [span $positive]) + 4 * $::pitch_gap}]
}

# -----------------------------------------------------------------------------
# Transmission gates
# -----------------------------------------------------------------------------
# a b en en_b of each switch on the positive side of a network. The negative
# side is its mirror image, so both top plates see the same wiring.
proc switch_block {side} {
    set p [dict create top top_${side}p botx botx_${side}p botr botr_${side}p x2 x2p]
    set n [dict create top top_${side}n botx botx_${side}n botr botr_${side}n x2 x2n]
    if {$side eq "u"} {
        set refs {p {vrefn vrefp} n {vrefp vrefn}}
    } else {
        set refs {p {vrefp vrefn} n {vrefn vrefp}}
    }
    set entries {}
    foreach half {p n} {
        set nets [set $half]
        lassign [dict get $refs $half] ref2 ref1
        set block {}
        foreach {a b en en_b} [list \
            botr $ref1 p1d p1d_b   botr $ref2 p2d p2d_b   botx vrefn p1d p1d_b \
            botx x2 p2d p2d_b      top vrefp p2 p2_b] {
            if {[dict exists $nets $a]} { set a [dict get $nets $a] }
            if {[dict exists $nets $b]} { set b [dict get $nets $b] }
            lappend block [list nfet_01v8_lvt 3 0.15 1 [list $a $b] [list $en]]
            lappend block [list pfet_01v8_lvt 4 0.35 1 [list $b $a] [list $en_b]]
        }
        if {$half eq "n"} {
            set block [lmap entry [lreverse $block] {mirror $entry}]
        }
        lappend entries {*}$block
    }
    return $entries
}

# -----------------------------------------------------------------------------
# Threshold capacitor arrays
# -----------------------------------------------------------------------------
# Each network is an 8 x 5 grid: a ring of dummies around 6 x 3 units. The
# positive (p) and negative (n) sides are point-symmetric about the centre,
# which holds both Cr units side by side. Each core row has a metal5 track for
# either top plate; the middle row's pair is upside down, so that tracks of
# one net face each other between rows.
set cap_pattern {
    p n p n p n
    n p R r p n
    n p n p n p
}
set cap_pitch_x 6.5
set cap_pitch_y 7.2

# bottom-plate tracks under each row (metal2), offsets from the row centre
set bottom_offsets {botx_p -1.2 botx_n -0.6 botr_p 0.0 botr_n 0.6 vss 1.2}

proc cap_array {x0 y0 side} {
    set n [dict create top_p top_${side}p top_n top_${side}n botx_p botx_${side}p \
        botx_n botx_${side}n botr_p botr_${side}p botr_n botr_${side}n vss vss]
    set left [expr {$x0 - 2.62 - 4.6}]
    set right [expr {$x0 + 7 * $::cap_pitch_x + 2.42 + 0.8}]
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {$y0 + $row * $::cap_pitch_y}]
        set flip [expr {$row == 2 ? -1 : 1}]
        for {set column 0} {$column < 8} {incr column} {
            set x [expr {$x0 + $column * $::cap_pitch_x}]
            set kind d
            if {$row > 0 && $row < 4 && $column > 0 && $column < 7} {
                set kind [lindex $::cap_pattern [expr {($row - 1) * 6 + $column - 1}]]
            }
            box values [on_grid [expr {$x - 2.62}]]um [on_grid [expr {$y - 1.89}]]um [on_grid [expr {$x - 2.62}]]um [on_grid [expr {$y - 1.89}]]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 d[incr ::devices] w 3.375 l 3.375

            # bottom plate down to its metal2 track
            switch $kind {
                p { set bottom botx_p } n { set bottom botx_n }
                R { set bottom botr_p } r { set bottom botr_n } d { set bottom vss }
            }
            set by [expr {$y + [dict get $::bottom_offsets $bottom]}]
            square via2 [expr {$x + 1.45}] $by 0.28
            rect metal2 [expr {$x + 1.25}] [expr {$by - 0.14}] [expr {$x + 1.65}] [expr {$by + 0.14}]

            # top plate up to its metal5 track, a dummy's onto its own bottom
            if {$kind eq "d"} {
                rect metal4 [expr {$x + 0.5}] [expr {$y - 0.5}] [expr {$x + 2.3}] [expr {$y + 0.5}]
            } else {
                set ty [expr {$y + ($kind in {p R} ? -$flip : $flip) * 2.0}]
                rect metal4 [expr {$x - 1.6}] [expr {$ty - 0.6}] [expr {$x - 0.2}] [expr {$ty + 0.6}]
                via4 [expr {$x - 0.9}] $ty
            }
        }

        # bottom tracks to the spines on the left, top tracks to the sides
        set spine 0
        foreach {net offset} $::bottom_offsets {
            set sx [expr {$left + 0.4 + $spine * 0.7}]
            rect metal2 [expr {$sx - 0.16}] [expr {$y + $offset - 0.15}] [expr {$x0 + 7 * $::cap_pitch_x + 1.75}] [expr {$y + $offset + 0.15}]
            via1 $sx [expr {$y + $offset}]
            incr spine
        }
        if {$row > 0 && $row < 4} {
            set py [expr {$y - $flip * 2.0}]
            set ny [expr {$y + $flip * 2.0}]
            rect metal5 [expr {$left + 4.0}] [expr {$py - 0.8}] [expr {$x0 + 6 * $::cap_pitch_x}] [expr {$py + 0.8}]
            rect metal5 [expr {$x0 + $::cap_pitch_x - 1.7}] [expr {$ny - 0.8}] [expr {$right}] [expr {$ny + 0.8}]
        }
    }

    # spines, returned as pins for the channel above: x, layer, net
    set pins {}
    set spine 0
    set top [expr {$y0 + 4 * $::cap_pitch_y + 1.89}]
    foreach {net offset} $::bottom_offsets {
        set sx [expr {$left + 0.4 + $spine * 0.7}]
        lappend pins [list $sx metal1 [dict get $n $net]]
        incr spine
    }
    lappend pins [list [expr {$left + 4.8}] metal5 [dict get $n top_p]]
    lappend pins [list [expr {$right - 0.8}] metal5 [dict get $n top_n]]
    return [list $pins [expr {$y0 - 1.89}] $top]
}

# Spines up into the channel above the arrays
proc cap_channel {name pins bottom base} {
    set order [nets_of [lmap pin $pins {list 0 0 [lindex $pin 2]}]]
    set far [open_channel $name $pins $order $base 1]
    foreach pin $pins {
        lassign $pin x layer net
        set ty $::track($name,$net)
        if {$layer eq "metal1"} {
            rect metal1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$ty + 0.16}]
            via1 $x $ty
            rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.2}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
            via2 $x $ty
        } else {
            rect metal5 [expr {$x - 0.8}] $bottom [expr {$x + 0.8}] [expr {$ty + 0.8}]
            via4 $x $ty
            via3 $x $ty
            lappend ::metal4_used [list [expr {$x - 0.6}] [expr {$ty - 0.6}] [expr {$x + 0.6}] [expr {$ty + 0.6}]]
        }
        reach_track $name $net $x
    }
    return $far
}

# -----------------------------------------------------------------------------
# Floorplan, bottom to top
# -----------------------------------------------------------------------------
set devices 0
set channels {}
set metal4_used {}

# arrays far enough apart for a comparator over each
set upper [comparator u top_un top_up up up_b]
set lower [comparator l top_lp top_ln dn dn_b]
set comparator_span [comparator_span $upper]
set array_pitch [expr {max(64.0, $comparator_span + 2.0)}]
lassign [cap_array 8 0 u] pins_u array_bottom array_top
set pins_l [lindex [cap_array [expr {8 + $array_pitch}] 0 l] 0]
set centre(u) [expr {8 + 3.5 * $cap_pitch_x}]
set centre(l) [expr {$centre(u) + $array_pitch}]
set y [expr {$array_top + 2.5}]
set y [cap_channel caps [concat $pins_u $pins_l] [expr {$array_bottom + 0.2}] $y]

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

set segments {}
foreach side {u l} {
    set block [switch_block $side]
    lappend segments [list [expr {$centre($side) - [span $block] / 2.0}] $block]
}
set y [stack_row switches $segments $y]

set segments [concat [comparator_segments $upper $centre(u)] [comparator_segments $lower $centre(l)]]
set y [stack_row comparators $segments [expr {$y + 1.0}]]

# input columns mirrored about each pair
set spine_fixed [dict create \
    top_up [expr {$centre(u) - 2.5}] top_un [expr {$centre(u) + 2.5}] \
    top_lp [expr {$centre(l) - 2.5}] top_ln [expr {$centre(l) + 2.5}]]

# -----------------------------------------------------------------------------
# Spines: one metal4 column a net, near the middle of its pins
# -----------------------------------------------------------------------------
# Metal4 is free over the rows, so a column may cross them; it only has to
# clear the other columns and the landing pads of the array spines.
set ports {vdd vss x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn}
set net_span {}
foreach name $channels {
    foreach net $channel_nets($name) {
        set ty $track($name,$net)
        if {[dict exists $net_span $net]} {
            lassign [dict get $net_span $net] low high
            dict set net_span $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
        } else {
            dict set net_span $net [list $ty $ty]
        }
    }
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

# inputs first, each with 1.4 um kept clear on both sides
foreach net {top_up top_un top_lp top_ln} {
    lassign [dict get $net_span $net] low high
    set x [dict get $spine_fixed $net]
    lappend metal4_used [list [expr {$x - 1.57}] [expr {$low - 0.4}] [expr {$x + 1.57}] [expr {$high + 0.4}]]
}

# latch_b switches as the decision starts, so its column takes the axis of
# its comparator, as far from the positive nets as from the negative ones
foreach side {u l} {
    lassign [dict get $net_span ${side}_latch_b] low high
    dict set spine_fixed ${side}_latch_b $centre($side)
    lappend metal4_used [list [expr {$centre($side) - 0.17}] [expr {$low - 0.4}] [expr {$centre($side) + 0.17}] [expr {$high + 0.4}]]
}

# then each comparator's differential nets, mirrored about its pair, with
# 1 um kept clear of any other column
set mirrored {}
set mirror_pairs {}
foreach side {u l} q {up dn} {
    foreach {positive negative} [list ${side}_fp ${side}_fn ${side}_outp ${side}_outn \
        ${side}_set_b ${side}_reset_b ${side}_hold_n ${side}_hold_p \
        ${side}_stack_n ${side}_stack_p $q ${q}_b] {
        lassign [dict get $net_span $positive] low high
        lassign [dict get $net_span $negative] low_n high_n
        set low [expr {min($low, $low_n)}]
        set high [expr {max($high, $high_n)}]
        set start [expr {round([mean $pin_x($positive)] / 0.05) * 0.05}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
            set x_n [expr {2 * $centre($side) - $x}]
            if {abs($x - $x_n) > 0.7 && [spine_free $x 0.17 $low $high] && [spine_free $x_n 0.17 $low $high]} break
        }
        dict set spine_fixed $positive $x
        dict set spine_fixed $negative $x_n
        lappend mirror_pairs $positive $negative $centre($side)
        lappend metal4_used [list [expr {$x - 0.87}] [expr {$low - 0.4}] [expr {$x + 0.87}] [expr {$high + 0.4}]]
        lappend metal4_used [list [expr {$x_n - 0.87}] [expr {$low - 0.4}] [expr {$x_n + 0.87}] [expr {$high + 0.4}]]
        lappend mirrored $positive $negative
    }
}

# the rest near the middle of their pins
foreach net [dict keys $net_span] {
    lassign [dict get $net_span $net] low high
    if {[dict exists $spine_fixed $net]} {
        set x [dict get $spine_fixed $net]
    } else {
        set xs [lsort -real $pin_x($net)]
        set middle [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / 0.05) * 0.05}]
        for {set step 0} {$step < 400} {incr step} {
            set x [expr {$middle + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.7}]
            if {[spine_free $x 0.17 $low $high]} break
        }
        lappend metal4_used [list [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]]
    }
    set spine_x($net) $x
    rect metal4 [expr {$x - 0.17}] [expr {$low - 0.4}] [expr {$x + 0.17}] [expr {$high + 0.4}]
    if {$net in $ports} {
        box values [on_grid [expr {$x - 0.17}]]um [on_grid [expr {$high - 0.4}]]um [on_grid [expr {$x + 0.17}]]um [on_grid [expr {$high + 0.4}]]um
        label $net center metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# a differential pair's tracks span mirror-image ranges, whichever pins
# reach farther
foreach {positive negative c} $mirror_pairs {
    foreach name $channels {
        if {![info exists track($name,$positive)] || ![info exists track($name,$negative)]} continue
        set left [expr {min($track_left($name,$positive), $spine_x($positive), 2 * $c - max($track_right($name,$negative), $spine_x($negative)))}]
        set right [expr {max($track_right($name,$positive), $spine_x($positive), 2 * $c - min($track_left($name,$negative), $spine_x($negative)))}]
        set track_left($name,$positive) $left
        set track_right($name,$positive) $right
        set track_left($name,$negative) [expr {2 * $c - $right}]
        set track_right($name,$negative) [expr {2 * $c - $left}]
    }
}

# tracks across their pins and their net's column
foreach name $channels {
    foreach net $channel_nets($name) {
        set ty $track($name,$net)
        set x1 [expr {min($track_left($name,$net), $spine_x($net)) - 0.2}]
        set x2 [expr {max($track_right($name,$net), $spine_x($net), $x1 + 0.6) + 0.2}]
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        via3 $spine_x($net) $ty
    }
}

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
select top cell
gds write $output
puts "wrote $output"
quit -noprompt
