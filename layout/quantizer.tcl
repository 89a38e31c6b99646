# =============================================================================
# quantizer.tcl : Magic layout of hued_quantizer
# =============================================================================

set output build/gds/hued_quantizer.gds
file mkdir [file dirname $output]
load hued_quantizer -force
box values 0 0 0 0

source layout/common.tcl

# -----------------------------------------------------------------------------
# Track order
# -----------------------------------------------------------------------------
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
# Spines
# -----------------------------------------------------------------------------
set ports {vdd vss x2p x2n vrefp vrefn p1d p1d_b p2 p2_b p2d p2d_b latch up dn}
set net_span [net_spans]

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

place_spines $net_span $ports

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

draw_tracks

# -----------------------------------------------------------------------------
# Write out
# -----------------------------------------------------------------------------
write_gds $output
quit -noprompt
