# MIM capacitor array placement and netlist

namespace eval vt::cap {
    variable model sky130_fd_pr__cap_mim_m3_1

    # The kit's own device parameters for cap_mim_m3_1 (wmin, lmin, wmax and
    # lmax in sky130::sky130_fd_pr__cap_mim_m3_1_defaults, libs.tech/magic/
    # sky130A.tcl) give 2 um to 30 um a side. They are tighter than the
    # 1.0 um of DRC rule capm.1, and they are the limits used here.
    variable min_side 2.0
    variable max_side 30.0

    # An inner grid of 16 x 16 units, the size at which signoff's notes give
    # 2 to 3 minutes of RC extraction
    variable max_units 256

    # D marks a dummy in the unit rows, so no capacitor is named D
    variable letters {A B C E F G}
}

# Unit counts of a matched array, such as 2:8
proc vt::cap::counts {text} {
    variable letters
    variable max_units
    set counts [vt::place::count_list counts $text capacitor units 0]
    if {[llength $counts] < 2} {
        error "counts: a matched array needs 2 or more capacitors, got '$text'"
    }
    if {[llength $counts] > [llength $letters]} {
        error "counts: an array holds at most [llength $letters] capacitors, got '$text'"
    }
    foreach count $counts {
        if {$count < 2} {
            error "counts: each capacitor needs 2 or more units, got [join $counts :]"
        }
    }
    foreach count $counts {
        if {$count % 2 != 0} {
            error "counts: each capacitor of a matched array needs an even unit count,\
                got [join $counts :]"
        }
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $max_units} {
        error "counts: an array holds at most $max_units units, got $total in [join $counts :]"
    }
    return $counts
}

# Unit side within the kit's range
proc vt::cap::side {value} {
    variable min_side
    variable max_side
    set side [vt::place::size side $value]
    if {$side < $min_side - 1e-9} {
        error "side: [vt::place::um $side] um is under the kit minimum of\
            [vt::place::um $min_side] um for cap_mim_m3_1"
    }
    if {$side > $max_side + 1e-9} {
        error "side: [vt::place::um $side] um is over the kit maximum of\
            [vt::place::um $max_side] um for cap_mim_m3_1"
    }
    return $side
}

# Inner grid of units, with each capacitor point-symmetric about the centre
#
# Places come in pairs (r, c) and (N-1-r, N-1-c). Leftover places become
# dummies, the centre first when N is odd and then the pairs farthest from
# the centre. The capacitors share the other pairs, interleaved along a
# snake through the first half of the grid.
proc vt::cap::grid {names counts} {
    set total [tcl::mathop::+ {*}$counts]
    set size [expr {int(ceil(sqrt($total)))}]
    while {$size * $size < $total} {
        incr size
    }
    set places [expr {$size * $size}]
    set cells [lrepeat $places D]
    set half [expr {$places / 2}]

    # Pick the dummy pairs farthest from the centre
    set dummy_pairs [expr {($places - $total) / 2}]
    set ranked {}
    for {set index 0} {$index < $half} {incr index} {
        set row [expr {$index / $size}]
        set column [expr {$index % $size}]
        set distance [expr {(2 * $row - $size + 1) ** 2 + (2 * $column - $size + 1) ** 2}]
        lappend ranked [list $index $distance]
    }
    set ranked [lsort -integer -index 0 $ranked]
    set ranked [lsort -integer -decreasing -index 1 $ranked]
    set dummies {}
    foreach item [lrange $ranked 0 [expr {$dummy_pairs - 1}]] {
        lappend dummies [lindex $item 0]
    }

    # Walk the first half as a snake
    set order {}
    for {set row 0} {$row * $size < $half} {incr row} {
        set columns {}
        for {set column 0} {$column < $size} {incr column} {
            set index [expr {$row * $size + $column}]
            if {$index < $half && $index ni $dummies} {
                lappend columns $index
            }
        }
        if {$row % 2} {
            set columns [lreverse $columns]
        }
        lappend order {*}$columns
    }

    # Share the pairs and mirror them through the centre
    set halves {}
    foreach count $counts {
        lappend halves [expr {$count / 2}]
    }
    foreach index $order name [vt::place::interleave $names $halves] {
        lset cells $index $name
        lset cells [expr {$places - 1 - $index}] $name
    }

    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        lappend rows [lrange $cells [expr {$row * $size}] [expr {($row + 1) * $size - 1}]]
    }
    return $rows
}

# Placement of one array, from the words after caparray in a catalogue entry
proc vt::cap::placement {spec kit} {
    variable letters
    variable model
    vt::place::check_kit $kit
    if {[llength $spec] != 2} {
        error "caparray: takes side counts, got '$spec'"
    }
    lassign $spec side_text count_text
    set side [side $side_text]
    set counts [counts $count_text]

    set names [lrange $letters 0 [expr {[llength $counts] - 1}]]
    set ports {}
    foreach name $names {
        lappend ports C${name}T C${name}B
    }
    lappend ports B

    # Close a ring of dummies around the inner grid
    set inner [grid $names $counts]
    set width [expr {[llength $inner] + 2}]
    set units [list [lrepeat $width D]]
    foreach row $inner {
        lappend units [concat D $row D]
    }
    lappend units [lrepeat $width D]

    set name "vt_caparray_s[vt::place::size_tag $side]_u[join $counts x]"
    return [dict create primitive caparray name $name side $side counts $counts \
        capacitors $names model $model ports $ports units $units]
}

# Subcircuit text, one line a unit and a dummy in row order
#
# The top plate comes first, as in the kit's model. Both plates of a dummy
# are on B, so LVS drops it as a shorted device.
proc vt::cap::netlist {placement} {
    set name [dict get $placement name]
    set model [dict get $placement model]
    set side [vt::netlist::um [dict get $placement side]]
    set size "w=$side l=$side"
    set lines [list "* $name, written by tile/cap.tcl" \
        ".subckt $name [dict get $placement ports]"]
    set seen [dict create]
    foreach row [dict get $placement units] {
        foreach unit $row {
            dict incr seen $unit
            set index [dict get $seen $unit]
            if {$unit eq "D"} {
                lappend lines "XD$index B B $model $size"
            } else {
                lappend lines "XC$unit$index C${unit}T C${unit}B $model $size"
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
