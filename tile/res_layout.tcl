# Resistor segment and array layout

namespace eval vt::res {
    # xpc head length, the 2.0 um licon slot with 0.08 um of xpc around it
    variable head 2.16
    # POLYRES reaches this far into each head, so the body is drawn 0.16 um
    # shorter than the device length that Magic extracts
    variable head_reach 0.08
    variable gap 0.85
    # risers, links and port pads are drawn wide to keep their resistance
    # well under a segment's
    variable rail 0.6
    variable track_pitch 1.2
    variable track_offset 0.5
    variable ring_clearance 1.0
    variable ring_overlap 0.2
}

# Segment pitch, left edge to left edge
proc vt::res::pitch {w} {
    variable gap
    return [expr {$w + $gap}]
}

# Width of the metal1 riser over a segment's heads
proc vt::res::riser {w} {
    variable rail
    return [expr {max($w, $rail)}]
}

# Drawn body length of a segment of device length l
proc vt::res::body {l} {
    variable head_reach
    return [expr {round(($l - 2 * $head_reach) * 200.0) / 200.0}]
}

# Segment leaf: res_high_po body with contact heads, body lower left at the origin
proc vt::res::segment {w l} {
    variable head
    set name "vt_rhpo_w[vt::place::size_tag $w]_l[vt::place::size_tag $l]"
    if {![vt::ring::fresh $name]} {
        return $name
    }
    set length [body $l]
    set top [expr {$length + $head}]

    # Paint the body and the heads
    vt::rect xhrpoly 0 0 $w $length
    vt::rect xpc 0 [expr {-$head}] $w 0
    vt::rect xpc 0 $length $w $top

    # Cover each head with mcon and metal1
    foreach {y1 y2} [list [expr {-$head}] 0 $length $top] {
        vt::rect mcon 0.09 [expr {$y1 + 0.08}] [expr {$w - 0.09}] [expr {$y2 - 0.08}]
        vt::rect m1 0 $y1 $w $y2
    }

    save $name
    return $name
}

# Via1 over the crossing of a riser and a rail, both on metal1 and metal2
proc vt::res::via {x1 y1 x2 y2} {
    vt::rect m1 $x1 $y1 $x2 $y2
    vt::rect m2 $x1 $y1 $x2 $y2
    vt::rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Build the array cell from its placement description
proc vt::res::cell {placement} {
    variable head
    variable rail
    variable track_pitch
    variable track_offset
    variable ring_clearance
    variable ring_overlap
    set cell [dict get $placement name]
    set w [dict get $placement w]
    set l [dict get $placement l]
    set units [lindex [dict get $placement units] 0]
    set heads [dict get $placement heads]
    set pitch [pitch $w]
    set riser [riser $w]
    set half [expr {$riser / 2.0}]
    set length [body $l]

    set leaf [segment $w $l]
    vt::leaf::open_cell $cell
    vt::anchor::clear $cell

    # Place every segment, dummies included
    set centres {}
    set index 0
    foreach unit $units {
        set x [expr {$index * $pitch}]
        vt::pair::place $leaf $x 0
        lappend centres [expr {$x + $w / 2.0}]
        incr index
    }

    # Bound the content by the top tracks and the port row under the bottom tracks
    set head_top [expr {$length + $head}]
    set head_bottom [expr {-$head}]
    set top_tracks [dict get $placement tracks top]
    set bottom_tracks [dict get $placement tracks bottom]
    set port_y [expr {$head_bottom - $track_offset - $bottom_tracks * $track_pitch}]
    set content_top [expr {$head_top + $track_offset + ($top_tracks - 1) * $track_pitch \
        + $rail / 2.0}]
    set content_bottom [expr {$port_y - $rail / 2.0}]
    set content_left [expr {[lindex $centres 0] - $half}]
    set content_right [expr {[lindex $centres end] + $half}]

    # Draw each link as a metal2 rail with risers from both heads
    foreach link [dict get $placement links] {
        lassign $link net side from to track
        if {$side eq "top"} {
            set y [expr {$head_top + $track_offset + $track * $track_pitch}]
            set riser_low [expr {$head_top - 0.1}]
            set riser_high [expr {$y + $rail / 2.0}]
        } else {
            set y [expr {$head_bottom - $track_offset - $track * $track_pitch}]
            set riser_low [expr {$y - $rail / 2.0}]
            set riser_high [expr {$head_bottom + 0.1}]
        }
        set x1 [expr {[lindex $centres $from] - $half}]
        set x2 [expr {[lindex $centres $to] + $half}]
        vt::rect m2 $x1 [expr {$y - $rail / 2.0}] $x2 [expr {$y + $rail / 2.0}]
        foreach position [list $from $to] {
            set x [lindex $centres $position]
            vt::rect m1 [expr {$x - $half}] $riser_low [expr {$x + $half}] $riser_high
            via [expr {$x - $half}] [expr {$y - $rail / 2.0}] [expr {$x + $half}] \
                [expr {$y + $rail / 2.0}]
        }
    }

    # Run each resistor end down to its port pad
    set pads [dict create]
    foreach pair $heads centre $centres {
        set net [lindex $pair 0]
        if {![regexp {_[PN]$} $net]} {
            continue
        }
        set x1 [expr {$centre - $half}]
        set x2 [expr {$centre + $half}]
        vt::rect m1 $x1 [expr {$port_y - $rail / 2.0}] $x2 [expr {$head_bottom + 0.1}]
        via $x1 [expr {$port_y - $rail / 2.0}] $x2 [expr {$port_y + $rail / 2.0}]
        dict set pads $net [list $x1 [expr {$port_y - $rail / 2.0}] $x2 \
            [expr {$port_y + $rail / 2.0}]]
        vt::anchor::add $cell $net m2 {*}[dict get $pads $net]
    }

    # Close a p-tap ring around everything
    set inner [list [expr {$content_left - $ring_clearance}] \
        [expr {$content_bottom - $ring_clearance}] \
        [expr {$content_right + $ring_clearance}] [expr {$content_top + $ring_clearance}]]
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2
    vt::ring::anchor $cell [vt::ring::draw p {*}$inner]

    # Tie both heads of each dummy to the ring
    foreach position [list 0 [expr {[llength $units] - 1}]] {
        set centre [lindex $centres $position]
        if {$position == 0} {
            set x1 [expr {$ring_x1 - $ring_overlap}]
            set x2 [expr {$centre + $half}]
        } else {
            set x1 [expr {$centre - $half}]
            set x2 [expr {$ring_x2 + $ring_overlap}]
        }
        vt::rect m1 $x1 $head_bottom $x2 0
        vt::rect m1 $x1 $length $x2 $head_top
    }

    # Label the ports in netlist order, B on the ring's lower left corner
    set index 1
    foreach net [dict get $placement ports] {
        if {$net eq "B"} {
            set x0 [expr {$ring_x1 - $vt::ring::width}]
            vt::pin B m1 $x0 [expr {$ring_y1 - $vt::ring::width}] $ring_x1 $ring_y1 $index
        } else {
            vt::pin $net m2 {*}[dict get $pads $net] $index
        }
        incr index
    }

    save $cell
    return $cell
}
