# Placement descriptions and legal sizes

namespace eval vt::place {
    variable kit sky130A
    variable primitives {pair mirror caparray resarray ring}
    # kit minimums of nfet_g5v0d10v5 and pfet_g5v0d10v5, from the model bins
    variable min_w 0.42
    variable min_l 0.5
    variable max_l 20.0

    # The kit's latch-up rules LU.2 and LU.3 keep every point of diffusion
    # within 15 um of a tap, and W is limited to 20 um a finger for them.
    variable max_w 20.0
    variable latch_up {
        n {rule LU.2 diffusion n-diffusion tap {a p-tap}}
        p {rule LU.3 diffusion p-diffusion tap {an n-tap}}
    }

    # counts and lengths of the MOS primitives
    variable max_nf 128
    variable max_device_units 64
    variable max_mirror_units 128
    variable max_row 1000.0

    # source and drain strip width of the MOS leaves, contact centred in it
    variable strip 0.39

    # inner box that a ring closes around
    variable min_box 1.0
    variable max_box 1000.0
}

# Refuse any kit but the one installed
proc vt::place::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit: only $kit is supported, got '$name'"
    }
}

# Read a size in um, a plain decimal number on the 5 nm grid
#
# Tcl itself would read 010 as octal and accept 0x10, 1e1 and signs, so
# only digits with one optional point are taken, and the grid is checked
# on the digits, not on a rounded double.
proc vt::place::size {param value} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "$param: must be a plain decimal number of um (such as 5, 0.42 or .5), got '$value'"
    }
    set fraction "[lindex [split $value .] 1]000"
    if {[string index $fraction 2] ni {0 5}
            || [string trimright [string range $fraction 3 end] 0] ne ""} {
        error "$param: must lie on the 5 nm grid, got $value"
    }
    return [scan $value %f]
}

# Value of a whole decimal number, or an empty string for anything else
proc vt::place::whole {value} {
    if {![regexp {^[0-9]+$} $value]} {
        return ""
    }

    # Strip leading zeros, so that 010 is read as ten and never as octal
    set digits [string trimleft $value 0]
    if {$digits eq ""} {
        return 0
    }
    return [expr {$digits + 0}]
}

# Read a count, a whole decimal number of at least minimum
proc vt::place::count {param value {minimum 1}} {
    set number [whole $value]
    if {$number eq "" || $number < $minimum} {
        error "$param: must be a whole decimal number of $minimum or more, got '$value'"
    }
    return $number
}

# Read counts joined by colons, such as 1:4, one for each device
proc vt::place::count_list {param text noun unit minimum} {
    set counts {}
    foreach item [split $text :] {
        set number [whole $item]
        if {$number eq ""} {
            error "$param: each $noun needs a whole decimal number of $unit, got '$item' in '$text'"
        }
        if {$number < $minimum} {
            error "$param: each $noun needs $minimum or more $unit, got '$item' in '$text'"
        }
        lappend counts $number
    }
    return $counts
}

# Format a size in um for a message, exact to the 5 nm grid
proc vt::place::um {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# Device polarity
proc vt::place::kind {value} {
    if {$value ni {n p}} {
        error "kind: must be n or p, got '$value'"
    }
    return $value
}

# W and L of one 5 V finger within the kit's model range and the latch-up limit
proc vt::place::check_wl {kind w l} {
    variable min_w
    variable min_l
    variable max_w
    variable max_l
    variable latch_up
    set w [size w $w]
    set l [size l $l]
    if {$w < $min_w - 1e-9} {
        error "w: [um $w] um is under the kit minimum of $min_w um for the 5 V devices"
    }
    if {$w > $max_w + 1e-9} {
        set rule [dict get $latch_up $kind]
        error "w: [um $w] um is over the limit of [um $max_w] um a finger, set by the kit's\
            latch-up rule [dict get $rule rule] (every point of [dict get $rule diffusion]\
            within 15 um of [dict get $rule tap]), so use more fingers of a smaller W"
    }
    if {$l < $min_l - 1e-9} {
        error "l: [um $l] um is under the kit minimum of $min_l um for the 5 V devices"
    }
    if {$l > $max_l + 1e-9} {
        error "l: [um $l] um is over the kit maximum of [um $max_l] um for the 5 V devices"
    }
    return [list $w $l]
}

# Pitch of one two-finger unit, from source strip to source strip
proc vt::place::pitch {l} {
    variable strip
    return [expr {2 * $strip + 2 * $l}]
}

# Drawn length of one MOS row of two-finger units, end dummies included
#
# The first dummy, 2 strip + L wide, starts the row at x = 0. The units
# follow from x = strip + L at the unit pitch, and the closing dummy ends
# 2 strip + L past the point where one more unit would start.
proc vt::place::row_length {units l} {
    variable strip
    return [expr {$strip + $l + $units * [pitch $l] + 2 * $strip + $l}]
}

# Refuse unit rows longer than the limit, naming the count that sets them
proc vt::place::check_rows {param rows l} {
    variable max_row
    foreach row $rows {
        set units [expr {[llength $row] - 2}]
        set length [row_length $units $l]
        if {$length > $max_row + 1e-9} {
            error "$param: a row of $units units at L [um $l] um is [um $length] um long\
                with its dummies, over the limit of [um $max_row] um"
        }
    }
}

# Model name of one polarity
proc vt::place::model {kind} {
    return "sky130_fd_pr__[kind $kind]fet_g5v0d10v5"
}

# Unit rows of a common-centroid pair, end dummies included
#
# Each device has nf/2 two-finger units. One row holds (A B B A) repeated;
# two rows hold an even prefix of it over its mirror image (A and B swapped),
# so both centroids coincide in x and in y.
proc vt::place::pair_rows {nf rows} {
    set units [expr {$nf / 2}]
    set pattern {A B B A}
    set result {}
    if {$rows == 1} {
        set row {}
        for {set i 0} {$i < 2 * $units} {incr i} {
            lappend row [lindex $pattern [expr {$i % 4}]]
        }
        lappend result [concat D $row D]
    } else {
        set row {}
        for {set i 0} {$i < $units} {incr i} {
            lappend row [lindex $pattern [expr {$i % 4}]]
        }
        set swapped [string map {A B B A} $row]
        lappend result [concat D $row D] [concat D $swapped D]
    }
    return $result
}

# Common-centroid pair of two equal devices A and B
proc vt::place::pair {kind w l nf rows {kit sky130A}} {
    variable max_nf
    check_kit $kit
    set kind [kind $kind]
    lassign [check_wl $kind $w $l] w l
    set nf [count nf $nf]
    set rows [count rows $rows]
    if {$nf % 4 != 0} {
        error "nf: a pair device needs a multiple of 4 fingers for a common centroid, got $nf"
    }
    if {$nf > $max_nf} {
        error "nf: a pair device holds at most $max_nf fingers, got $nf"
    }
    if {$rows ni {1 2}} {
        error "rows: a pair is drawn in 1 or 2 rows, got $rows"
    }
    set units [pair_rows $nf $rows]
    check_rows nf $units $l
    set name "vt_pair_${kind}_w[size_tag $w]_l[size_tag $l]_f${nf}_r${rows}"
    return [dict create primitive pair name $name kind $kind w $w l $l nf $nf \
        rows $rows model [model $kind] ports {DA DB GA GB S B} units $units]
}

# Unit counts of a mirror, such as 1:4 (diode first)
proc vt::place::unit_counts {text} {
    variable max_device_units
    variable max_mirror_units
    set counts [count_list units $text device units 1]
    if {[llength $counts] < 2} {
        error "units: a mirror needs a diode and at least one output, got '$text'"
    }
    if {[llength $counts] > 6} {
        error "units: a mirror has at most 5 outputs, got '$text'"
    }
    foreach count $counts {
        if {$count > $max_device_units} {
            error "units: a mirror device holds at most $max_device_units units, got $count in $text"
        }
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $max_mirror_units} {
        error "units: a mirror holds at most $max_mirror_units units in all, got $total in $text"
    }
    return $counts
}

# Units of a row or half row, the devices interleaved as evenly as their counts allow
proc vt::place::interleave {devices halves} {
    set total [tcl::mathop::+ {*}$halves]
    set placed [lrepeat [llength $devices] 0]
    set result {}
    for {set position 1} {$position <= $total} {incr position} {
        set best -1
        set best_lag 0
        foreach device $devices half $halves count $placed index [lsearch -all $devices *] {
            if {$count >= $half} {
                continue
            }
            set lag [expr {double($half) * $position / $total - $count}]
            if {$best < 0 || $lag > $best_lag + 1e-9} {
                set best $index
                set best_lag $lag
            }
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend result [lindex $devices $best]
    }
    return $result
}

# Unit rows of a mirror, end dummies included
#
# One row is a palindrome of units, so every device's centroid lies on the
# row centre. A device with an odd count of units a row takes the centre
# unit, and only one device can. Two rows repeat that row when they can,
# and otherwise, as four rows always, are drawn in point symmetry.
proc vt::place::mirror_rows {counts rows} {
    set devices [lrange {A B C E F G} 0 [expr {[llength $counts] - 1}]]

    # Refuse odd counts in more rows, since no unit lies on the array centre
    if {$rows > 1} {
        foreach count $counts {
            if {$count % 2 != 0} {
                error "units: a mirror in $rows rows needs an even unit count for every device,\
                    got [join $counts :]"
            }
        }
    }
    if {$rows == 4} {
        return [point_rows $devices $counts $rows]
    }

    # Split each row into halves and the odd centre unit
    set row_counts {}
    foreach count $counts {
        lappend row_counts [expr {$count / $rows}]
    }
    set odd {}
    set halves {}
    foreach device $devices count $row_counts {
        if {$count % 2 != 0} {
            lappend odd $device
        }
        lappend halves [expr {$count / 2}]
    }
    if {$rows == 1 && [llength $odd] > 1} {
        error "units: a mirror row holds at most one device with an odd unit count\
            for a common centroid, got [join $row_counts :] a row"
    }

    # Fold two rows that cannot be palindromes as one point-symmetric pair
    if {[llength $odd] > 1} {
        return [point_rows $devices $counts $rows]
    }
    set half [interleave $devices $halves]
    set row [concat $half $odd [lreverse $half]]
    return [lrepeat $rows [concat D $row D]]
}

# Units a row of each device in each row pair, the inner pair first
#
# A pair of rows holds an even count of a device's units, half in each row.
# The odd units left over go to the pairs in turn, across all devices, so
# the rows of different pairs differ by at most one unit.
proc vt::place::pair_shares {counts pairs} {
    set shares [lrepeat $pairs {}]
    set turn 0
    foreach count $counts {
        set per_row [expr {$count / 2}]
        for {set pair 0} {$pair < $pairs} {incr pair} {
            lset shares $pair end+1 [expr {$per_row / $pairs}]
        }
        for {set extra 0} {$extra < $per_row % $pairs} {incr extra} {
            set pair [expr {$turn % $pairs}]
            lset shares $pair end [expr {[lindex $shares $pair end] + 1}]
            incr turn
        }
    }
    return $shares
}

# Unit rows in point symmetry about the array centre, end dummies included
#
# Row rows-1-j is row j reversed, so each unit of row j has a partner of the
# same device mirrored through the array centre, and every device's
# centroid lies on that centre whatever the order within a row. Rows of
# different pairs may differ by one unit, and the layout centres every row
# on one axis.
proc vt::place::point_rows {devices counts rows} {
    set pairs [expr {$rows / 2}]
    set shares [pair_shares $counts $pairs]
    set upper {}
    for {set row 0} {$row < $pairs} {incr row} {
        set units [interleave $devices [lindex $shares [expr {$pairs - 1 - $row}]]]
        lappend upper [concat D $units D]
    }
    set lower {}
    foreach row [lreverse $upper] {
        lappend lower [lreverse $row]
    }
    return [concat $upper $lower]
}

# Current mirror of a diode device A and outputs B, C, ...
proc vt::place::mirror {kind w l units rows {kit sky130A}} {
    check_kit $kit
    set kind [kind $kind]
    lassign [check_wl $kind $w $l] w l
    set counts [unit_counts $units]
    set rows [count rows $rows]
    if {$rows ni {1 2 4}} {
        error "rows: a mirror is drawn in 1, 2 or 4 rows, got $rows"
    }
    set unit_rows [mirror_rows $counts $rows]
    check_rows units $unit_rows $l
    set devices [lrange {A B C E F G} 0 [expr {[llength $counts] - 1}]]
    set ports {}
    foreach device $devices {
        lappend ports D$device
    }
    lappend ports G S B
    set name "vt_mirror_${kind}_w[size_tag $w]_l[size_tag $l]_u[join $counts x]_r${rows}"
    return [dict create primitive mirror name $name kind $kind w $w l $l \
        counts $counts devices $devices rows $rows model [model $kind] ports $ports \
        units $unit_rows]
}

# Guard ring around an inner box of the given size
proc vt::place::ring {kind width height {kit sky130A}} {
    variable min_box
    variable max_box
    check_kit $kit
    set kind [kind $kind]
    set width [size width $width]
    set height [size height $height]
    foreach param {width height} {
        if {[set $param] < $min_box - 1e-9} {
            error "$param: a ring needs an inner box of at least [um $min_box] um,\
                got [um [set $param]]"
        }
        if {[set $param] > $max_box + 1e-9} {
            error "$param: a ring takes an inner box of at most [um $max_box] um,\
                got [um [set $param]]"
        }
    }
    set name "vt_ring_${kind}_x[size_tag $width]_y[size_tag $height]"
    return [dict create primitive ring name $name kind $kind width $width \
        height $height ports {B}]
}

# Format a size for a cell name (5 -> 5, 0.42 -> 0p42)
#
# Sizes lie on the 5 nm grid, so three decimals hold every digit.
proc vt::place::size_tag {value} {
    set text [string trimright [format %.3f $value] 0]
    return [string map {. p} [string trimright $text .]]
}

# Placement of one catalogue entry, such as {pair n 5 2 16 2}
proc vt::place::entry {spec {kit sky130A}} {
    set args [lassign $spec primitive]
    switch -- $primitive {
        pair {
            if {[llength $args] != 5} {
                error "pair: takes kind w l nf rows, got '$args'"
            }
            return [pair {*}$args $kit]
        }
        mirror {
            if {[llength $args] != 5} {
                error "mirror: takes kind w l units rows, got '$args'"
            }
            return [mirror {*}$args $kit]
        }
        caparray {
            return [vt::cap::placement $args $kit]
        }
        resarray {
            return [vt::res::placement $args $kit]
        }
        ring {
            if {[llength $args] != 3} {
                error "ring: takes kind width height, got '$args'"
            }
            return [ring {*}$args $kit]
        }
        default {
            variable primitives
            error "primitive: unknown primitive '$primitive', must be one of\
                [join $primitives {, }]"
        }
    }
}

# Placement of the passive arrays
source [file join [file dirname [file normalize [info script]]] cap.tcl]
source [file join [file dirname [file normalize [info script]]] res.tcl]
