# Resistor array placement and netlist

namespace eval vt::res {
    # Body widths of the kit's res_high_po models
    # (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_0p35 to _5p73),
    # each extracted by Magic under its own model name.
    variable widths {0.35 0.69 1.41 2.85 5.73}

    # L is the device length that Magic extracts, the drawn body plus the
    # 0.08 um of POLYRES that reaches into each contact head. The kit gives
    # lmin 0.50 (sky130_fd_pr__res_high_po_*_defaults in
    # libs.tech/magic/sky130A.tcl), but that body is drawn 0.34 um long and
    # fails Magic's xhrpoly width rule of 0.35 um (P+ poly.1a in
    # libs.tech/magic/sky130A.tech), so the shortest legal segment is 0.51 um.
    variable min_l 0.51

    # longest segment, and the segment counts a resistor and in all
    variable max_l 100.0
    variable max_segments 64
    variable max_total 128

    # resistor names A to G, D left out
    variable max_resistors 6
}

# Kit model of one body width
proc vt::res::model {w} {
    return "sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]"
}

# Segment counts such as 2:4, one resistor after another
proc vt::res::counts {text} {
    variable max_resistors
    variable max_segments
    variable max_total
    set counts [vt::place::count_list counts $text resistor segments 1]
    if {[llength $counts] < 2} {
        error "counts: a matched array needs 2 or more resistors, got '$text'"
    }
    if {[llength $counts] > $max_resistors} {
        error "counts: an array holds at most $max_resistors resistors, got '$text'"
    }
    foreach count $counts {
        if {$count % 2 != 0} {
            error "counts: each resistor of a matched array needs an even segment count,\
                got $text"
        }
    }
    foreach count $counts {
        if {$count > $max_segments} {
            error "counts: a resistor holds at most $max_segments segments, got $count in $text"
        }
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $max_total} {
        error "counts: an array holds at most $max_total segments in all, got $total in $text"
    }
    return $counts
}

# Check W and L against the kit's res_high_po models
proc vt::res::check_wl {w l} {
    variable widths
    variable min_l
    variable max_l
    set w [vt::place::size w $w]
    set l [vt::place::size l $l]
    set offered 0
    foreach width $widths {
        if {abs($w - $width) < 1e-9} {
            set offered 1
        }
    }
    if {!$offered} {
        error "w: res_high_po is offered only at widths of [join $widths {, }] um,\
            got [vt::place::um $w]"
    }
    if {$l < $min_l - 1e-9} {
        error "l: [vt::place::um $l] um is under the minimum of $min_l um for a res_high_po\
            segment that passes DRC"
    }
    if {$l > $max_l + 1e-9} {
        error "l: [vt::place::um $l] um is over the maximum of [vt::place::um $max_l] um\
            for a res_high_po segment"
    }
    return [list $w $l]
}

# Format a length for the netlist, exact to the 5 nm grid
proc vt::res::um {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# Segment sequence, a palindrome between two dummies
proc vt::res::sequence {resistors counts} {
    set halves {}
    foreach count $counts {
        lappend halves [expr {$count / 2}]
    }
    set half [vt::place::interleave $resistors $halves]
    return [concat D $half [lreverse $half] D]
}

# Nets of every segment head, and the links that join segments in series
#
# A resistor's segments are joined in order from left to right, alternately
# at the top and at the bottom, starting at the top. With an even count both
# ends of a resistor lie at the bottom. Links on one side share a track when
# their spans do not overlap.
proc vt::res::wiring {units resistors} {
    set heads {}
    set links {}
    set seen [dict create]
    set last [dict create]
    foreach resistor $resistors {
        dict set seen $resistor 0
        dict set last $resistor [llength [lsearch -all $units $resistor]]
    }
    foreach unit $units {
        if {$unit eq "D"} {
            lappend heads [list B B]
            continue
        }
        dict incr seen $unit
        set index [dict get $seen $unit]
        set count [dict get $last $unit]
        set before R${unit}_[expr {$index - 1}]
        if {$index == 1} {
            set before R${unit}_P
        }
        set after R${unit}_$index
        if {$index == $count} {
            set after R${unit}_N
        }
        if {$index % 2} {
            lappend heads [list $before $after]
        } else {
            lappend heads [list $after $before]
        }
    }

    # Join the heads of each internal net
    set ends [dict create]
    set position 0
    foreach pair $heads {
        lassign $pair bottom top
        foreach side {bottom top} net [list $bottom $top] {
            if {$net eq "B" || [regexp {_[PN]$} $net]} {
                continue
            }
            dict lappend ends $net [list $side $position]
        }
        incr position
    }
    dict for {net places} $ends {
        lassign $places first second
        lassign $first side from
        set to [lindex $second 1]
        lappend links [list $net $side $from $to]
    }

    # Assign tracks on each side by their left ends
    set tracked {}
    set tracks [dict create]
    foreach side {top bottom} {
        set track_ends {}
        foreach link [lsort -integer -index 2 $links] {
            lassign $link net link_side from to
            if {$link_side ne $side} {
                continue
            }
            set track 0
            while {$track < [llength $track_ends] && [lindex $track_ends $track] >= $from} {
                incr track
            }
            if {$track == [llength $track_ends]} {
                lappend track_ends $to
            } else {
                lset track_ends $track $to
            }
            lappend tracked [list $net $side $from $to $track]
        }
        dict set tracks $side [llength $track_ends]
    }
    return [list $heads $tracked $tracks]
}

# Placement of a resistor array, from the words after resarray
proc vt::res::placement {spec kit} {
    vt::place::check_kit $kit
    if {[llength $spec] != 3} {
        error "resarray: takes w l counts, got '$spec'"
    }
    lassign $spec w l text
    lassign [check_wl $w $l] w l
    set counts [counts $text]
    # Skip the letter D, which marks a dummy segment
    set resistors [lrange {A B C E F G} 0 [expr {[llength $counts] - 1}]]

    set ports {}
    foreach resistor $resistors {
        lappend ports R${resistor}_P R${resistor}_N
    }
    lappend ports B

    set row [sequence $resistors $counts]
    lassign [wiring $row $resistors] heads links tracks
    set name "vt_resarray_w[vt::place::size_tag $w]_l[vt::place::size_tag $l]_u[join $counts x]"
    return [dict create primitive resarray name $name w $w l $l model [model $w] \
        counts $counts resistors $resistors ports $ports units [list $row] heads $heads \
        links $links tracks $tracks]
}

# Subcircuit text, one line a segment and a dummy, in placement order
proc vt::res::netlist {placement} {
    set name [dict get $placement name]
    set model [dict get $placement model]
    set size "l=[um [dict get $placement l]]"
    set lines [list "* $name, written by tile/res.tcl" \
        ".subckt $name [dict get $placement ports]"]
    set count [dict create]
    foreach unit [lindex [dict get $placement units] 0] pair [dict get $placement heads] {
        lassign $pair bottom top
        dict incr count $unit
        set instance X[expr {$unit eq "D" ? "D" : "R$unit"}][dict get $count $unit]
        lappend lines "$instance $bottom $top B $model $size"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
