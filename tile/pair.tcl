# Common-centroid pair and mirror layout

namespace eval vt::pair {
    # metal2 buses are 0.32 um wide, as the via1 landing pads
    variable bus_pitch 0.7
    # first bus edge from the diffusion (below) or the gate pads (above)
    variable bus_clearance 1.0
    variable band_gap 0.6
    variable ring_clearance 1.0
    variable strap_clearance 0.8

    # Magic's full rules grow every tap contact by 14.915 um and flag the
    # diffusion left outside (LU.2 and LU.3 in sky130A.tech). A tap strip
    # goes between two rows when a point of diffusion would lie farther than
    # this from every tap contact, which keeps 0.1 um in hand.
    variable tap_reach 14.8
    # the end of a tap strip short of the metal1 straps
    variable strip_end 0.3
}

# Place one leaf instance with its origin at x y (um)
proc vt::pair::place {cell x y {orient ""}} {
    snap internal
    set x [vt::iu $x]
    set y [vt::iu $y]
    box $x $y $x $y
    if {$orient eq ""} {
        return [getcell $cell child 0 0 parent $x $y]
    }
    return [getcell $cell $orient child 0 0 parent $x $y]
}

# Via1 with metal1 and metal2 landing pads, centred on x y
proc vt::pair::via1 {x y} {
    vt::rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vt::rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    vt::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Centres of the source and drain strips and gates of one row
#
# Returns a list of {x net} for strips and for gates, from the unit
# sequence of the row (D for a dummy, a letter for a device unit) and the
# left edge of its first dummy. Every gate is on gate_net when it is given,
# else on G and the unit's letter.
proc vt::pair::row_nets {row l {gate_net ""} {left 0}} {
    set strip $vt::leaf::strip
    set pitch [vt::leaf::pitch $l]
    set units [lrange $row 1 end-1]
    set origin [expr {$left + $strip + $l}]
    set strips {}
    set gates {}
    set index 0
    foreach unit $units {
        set x [expr {$origin + $index * $pitch}]
        lappend strips [list [expr {$x + $strip / 2.0}] S]
        lappend strips [list [expr {$x + $strip + $l + $strip / 2.0}] D$unit]
        set gate [expr {$gate_net eq "" ? "G$unit" : $gate_net}]
        lappend gates [list [expr {$x + $strip + [vt::leaf::gate_offset $l]}] $gate]
        lappend gates [list [expr {$x + 2 * $strip + $l + [vt::leaf::gate_offset $l]}] $gate]
        incr index
    }
    lappend strips [list [expr {$origin + $index * $pitch + $strip / 2.0}] S]
    return [list $strips $gates]
}

# Draw one row of units with its buses, first dummy at left, diffusion bottom at y
#
# Gate buses lie above the row in the order of gate_nets, strip buses
# below it in the order of strip_nets (S first). Returns the bus centres
# by net and the row's vertical extent.
proc vt::pair::row {cells w l row left y right gate_nets strip_nets gate_net} {
    variable bus_pitch
    variable bus_clearance
    set strip $vt::leaf::strip
    set pitch [vt::leaf::pitch $l]
    lassign $cells unit_cell dummy_cell

    # place dummies and units
    set units [lrange $row 1 end-1]
    place $dummy_cell $left $y
    set origin [expr {$left + $strip + $l}]
    set index 0
    foreach unit $units {
        place $unit_cell [expr {$origin + $index * $pitch}] $y
        incr index
    }
    set last [expr {$origin + $index * $pitch}]
    place $dummy_cell [expr {$last + 2 * $strip + $l}] $y h

    # bus heights
    set pad_top [expr {$y + [vt::leaf::gate_pad_top $w]}]
    set buses [dict create]
    set level 0
    foreach net $gate_nets {
        dict set buses $net [expr {$pad_top + $bus_clearance + $level * $bus_pitch}]
        incr level
    }
    set level 0
    foreach net $strip_nets {
        dict set buses $net [expr {$y - $bus_clearance - $level * $bus_pitch}]
        incr level
    }

    # strips down to their bus
    lassign [row_nets $row $l $gate_net $left] strips gates
    foreach item $strips {
        lassign $item x net
        set bus_y [dict get $buses $net]
        vt::rect m1 [expr {$x - 0.115}] $bus_y [expr {$x + 0.115}] [expr {$y + 0.1}]
        via1 $x $bus_y
    }

    # gates up to their bus
    foreach item $gates {
        lassign $item x net
        set bus_y [dict get $buses $net]
        vt::rect m1 [expr {$x - 0.115}] [expr {$pad_top - 0.1}] [expr {$x + 0.115}] $bus_y
        via1 $x $bus_y
    }

    # buses across the row and out to the straps
    set first_strip [lindex $strips 0 0]
    set cell [cellname list self]
    dict for {net bus_y} $buses {
        set x1 [expr {$first_strip - 0.16}]
        set x2 [expr {[dict get $right $net] + 0.16}]
        vt::rect m2 $x1 [expr {$bus_y - 0.16}] $x2 [expr {$bus_y + 0.16}]
        vt::anchor::add $cell $net m2 $x1 [expr {$bus_y - 0.16}] $x2 [expr {$bus_y + 0.16}]
    }

    set top [expr {[dict get $buses [lindex $gate_nets end]] + 0.16}]
    set bottom [expr {[dict get $buses [lindex $strip_nets end]] - 0.16}]
    return [list $buses $top $bottom]
}

# Build the pair cell from its placement description
proc vt::pair::cell {placement} {
    return [array_cell $placement {GA GB} {S DA DB} ""]
}

# Build the mirror cell, every gate on G
proc vt::pair::mirror_cell {placement} {
    set drains {}
    foreach device [dict get $placement devices] {
        lappend drains D$device
    }
    return [array_cell $placement {G} [concat S $drains] G]
}

# Distances from a row's diffusion to the tap contacts above and below it
#
# Above lie the gate pads and gate buses, below the strip buses, and then a
# ring side or a tap strip, whose contact runs along the middle of the tap.
proc vt::pair::tap_gaps {w gate_count strip_count} {
    variable bus_pitch
    variable bus_clearance
    variable ring_clearance
    set inset [expr {($vt::ring::width - $vt::ring::cut) / 2.0}]
    set edge [expr {$bus_clearance + 0.16 + $ring_clearance + $inset}]
    set above [expr {[vt::leaf::gate_pad_top $w] - $w + ($gate_count - 1) * $bus_pitch + $edge}]
    set below [expr {($strip_count - 1) * $bus_pitch + $edge}]
    return [list $above $below]
}

# Refuse a row whose middle lies beyond the reach of the taps on both sides
#
# The size bounds of tile/place.tcl keep every legal size inside, so this
# only guards the drawing against a change of its spacings.
proc vt::pair::check_reach {cell kind w above below} {
    variable tap_reach
    set farthest [expr {($w + $above + $below) / 2.0}]
    if {$farthest > $tap_reach + 1e-9} {
        set rule [expr {$kind eq "n" ? "LU.2" : "LU.3"}]
        error "$rule: the diffusion of $cell reaches [format %.3f $farthest] um from\
            the nearest tap contact, over the $tap_reach um that the rule allows"
    }
}

# Rows of two-finger units with buses, straps and a guard ring
proc vt::pair::array_cell {placement gate_nets strip_nets gate_net} {
    variable bus_pitch
    variable bus_clearance
    variable band_gap
    variable ring_clearance
    variable strap_clearance
    variable tap_reach
    variable strip_end
    set cell [dict get $placement name]
    set kind [dict get $placement kind]
    set w [dict get $placement w]
    set l [dict get $placement l]
    set rows [dict get $placement units]

    # centre every row on the longest, a unit shorter being half a pitch in
    set lengths [lmap row $rows {llength $row}]
    set longest [lindex $rows [lsearch -exact $lengths [tcl::mathfunc::max {*}$lengths]]]
    set lefts {}
    foreach length $lengths {
        lappend lefts [expr {([llength $longest] - $length) * ($vt::leaf::strip + $l)}]
    }

    # bus ends: the last strip and gate, or a strap column a net
    lassign [row_nets $longest $l $gate_net] strips gates
    set first_x [lindex [row_nets [lindex $rows 0] $l $gate_net [lindex $lefts 0]] 0 0 0]
    set last_strip [lindex $strips end 0]
    set last_gate [lindex $gates end 0]
    set row_right [expr {$last_strip + $vt::leaf::strip + $l}]
    set right [dict create]
    set straps [dict create]
    set column 0
    foreach net [concat $gate_nets $strip_nets] {
        set x [expr {$row_right + $strap_clearance + $column * $bus_pitch}]
        dict set straps $net $x
        if {[llength $rows] > 1} {
            dict set right $net $x
        } elseif {$net in $gate_nets} {
            dict set right $net $last_gate
        } else {
            dict set right $net $last_strip
        }
        incr column
    }

    set cells [list [vt::leaf::mos_unit $kind $w $l] [vt::leaf::dummy $kind $w $l]]
    set tap_kind [expr {$kind eq "n" ? "p" : "n"}]
    lassign [tap_gaps $w [llength $gate_nets] [llength $strip_nets]] above below
    set tap_strips [expr {[llength $rows] > 1 && $w + max($above, $below) > $tap_reach + 1e-9}]
    check_reach $cell $kind $w $above $below
    set gap $band_gap
    if {$tap_strips} {
        set strip_piece [vt::ring::piece $tap_kind h \
            [vt::ring::um [expr {$ring_clearance + $row_right + $strip_end}]]]
        set gap [expr {2 * $ring_clearance + $vt::ring::width}]
    }
    vt::leaf::open_cell $cell
    vt::anchor::clear $cell

    # rows from the top down, each with its own buses
    set bus_steps [expr {[llength $gate_nets] + [llength $strip_nets] - 2}]
    set band_height [expr {[vt::leaf::gate_pad_top $w] + 2 * $bus_clearance \
        + $bus_steps * $bus_pitch + 0.32 + $gap}]
    set y 0
    set all_buses {}
    set top ""
    foreach row $rows left $lefts {
        if {$top ne "" && $tap_strips} {
            vt::ring::place_piece $strip_piece [expr {-$ring_clearance}] \
                [vt::ring::um [expr {$bottom - $ring_clearance - $vt::ring::width}]]
        }
        lassign [row $cells $w $l $row $left $y $right $gate_nets $strip_nets $gate_net] \
            buses row_top bottom
        if {$top eq ""} {
            set top $row_top
        }
        lappend all_buses $buses
        set y [expr {$y - $band_height}]
    }

    # straps join the buses of every row
    set content_right $row_right
    if {[llength $rows] > 1} {
        dict for {net x} $straps {
            set ys {}
            foreach buses $all_buses {
                lappend ys [dict get $buses $net]
            }
            vt::rect m1 [expr {$x - 0.16}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
                [expr {$x + 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
            foreach y_bus $ys {
                via1 $x $y_bus
            }
        }
        set content_right [expr {[dict get $straps [lindex $strip_nets end]] + 0.16}]
    }

    # guard ring around everything
    set inner [list [expr {-$ring_clearance}] [expr {$bottom - $ring_clearance}] \
        [expr {$content_right + $ring_clearance}] [expr {$top + $ring_clearance}]]
    set outer [vt::ring::draw [expr {$kind eq "n" ? "p" : "n"}] {*}$inner]
    vt::ring::anchor $cell $outer

    # ports in netlist order, on the first row's buses and the ring
    set first [lindex $all_buses 0]
    set index 1
    foreach net [dict get $placement ports] {
        if {$net eq "B"} {
            lassign $inner x1 y1
            set x2 [expr {$x1 - $vt::ring::width}]
            vt::pin B m1 $x2 [expr {$y1 - $vt::ring::width}] $x1 $y1 $index
        } else {
            set y_bus [dict get $first $net]
            vt::pin $net m2 [expr {$first_x - 0.16}] [expr {$y_bus - 0.16}] \
                [expr {$first_x + 0.16}] [expr {$y_bus + 0.16}] $index
        }
        incr index
    }

    save $cell
    return $cell
}
