# Placement descriptions and legal sizes

namespace eval vt::place {
    variable kit sky130A
    # kit minimums of nfet_g5v0d10v5 and pfet_g5v0d10v5, from the model bins
    variable min_w 0.42
    variable min_l 0.5
    variable max_w 100.0
    variable max_l 20.0
    # smallest inner box that a ring closes around
    variable min_box 1.0
}

# Refuse any kit but the one installed
proc vt::place::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit: only $kit is supported, got '$name'"
    }
}

# A size argument must be a number on the 5 nm grid
proc vt::place::number {param value} {
    if {![string is double -strict $value]} {
        error "$param: must be a number, got '$value'"
    }
    if {[catch {expr {abs($value) < 1e6}} finite] || !$finite} {
        error "$param: must be a finite size under 1000000 um, got '$value'"
    }
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$param: must lie on the 5 nm grid, got $value"
    }
    return [expr {$value + 0.0}]
}

# A count argument must be a whole number
proc vt::place::count {param value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$param: must be a whole number of 1 or more, got '$value'"
    }
    return [expr {int($value)}]
}

# Device polarity
proc vt::place::kind {value} {
    if {$value ni {n p}} {
        error "kind: must be n or p, got '$value'"
    }
    return $value
}

# W and L of one 5 V finger within the kit's model range
proc vt::place::check_wl {w l} {
    variable min_w
    variable min_l
    variable max_w
    variable max_l
    set w [number w $w]
    set l [number l $l]
    if {$w < $min_w - 1e-9} {
        error "w: $w um is under the kit minimum of $min_w um for the 5 V devices"
    }
    if {$w > $max_w + 1e-9} {
        error "w: $w um is over the kit maximum of $max_w um for the 5 V devices"
    }
    if {$l < $min_l - 1e-9} {
        error "l: $l um is under the kit minimum of $min_l um for the 5 V devices"
    }
    if {$l > $max_l + 1e-9} {
        error "l: $l um is over the kit maximum of $max_l um for the 5 V devices"
    }
    return [list $w $l]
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
    check_kit $kit
    set kind [kind $kind]
    lassign [check_wl $w $l] w l
    set nf [count nf $nf]
    set rows [count rows $rows]
    if {$nf % 4 != 0} {
        error "nf: a pair device needs a multiple of 4 fingers for a common centroid, got $nf"
    }
    if {$rows ni {1 2}} {
        error "rows: a pair is drawn in 1 or 2 rows, got $rows"
    }
    set name "vt_pair_${kind}_w[size_tag $w]_l[size_tag $l]_f${nf}_r${rows}"
    return [dict create primitive pair name $name kind $kind w $w l $l nf $nf \
        rows $rows model [model $kind] ports {DA DB GA GB S B} \
        units [pair_rows $nf $rows]]
}

# Unit counts of a mirror, such as 1:4 (diode first)
proc vt::place::unit_counts {text} {
    set counts {}
    foreach item [split $text :] {
        if {![string is integer -strict $item] || $item < 1} {
            error "units: each device needs a whole number of units of 1 or more, got '$item' in '$text'"
        }
        lappend counts [expr {int($item)}]
    }
    if {[llength $counts] < 2} {
        error "units: a mirror needs a diode and at least one output, got '$text'"
    }
    if {[llength $counts] > 6} {
        error "units: a mirror has at most 5 outputs, got '$text'"
    }
    return $counts
}

# Half of a symmetric row, the devices interleaved as evenly as their counts allow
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
# Each row is a palindrome of units, so every device's centroid lies on
# the row centre. A device with an odd count of units a row takes the
# centre unit, and only one device can. Two rows repeat the same row.
proc vt::place::mirror_rows {counts rows} {
    set devices [lrange {A B C E F G} 0 [expr {[llength $counts] - 1}]]
    set row_counts {}
    foreach count $counts {
        if {$rows == 2 && $count % 2 != 0} {
            error "units: a mirror in 2 rows needs an even unit count for every device,\
                got [join $counts :]"
        }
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
    if {[llength $odd] > 1} {
        error "units: a mirror row holds at most one device with an odd unit count\
            for a common centroid, got [join $row_counts :] a row"
    }
    set half [interleave $devices $halves]
    set row [concat $half $odd [lreverse $half]]
    return [lrepeat $rows [concat D $row D]]
}

# Current mirror of a diode device A and outputs B, C, ...
proc vt::place::mirror {kind w l units rows {kit sky130A}} {
    check_kit $kit
    set kind [kind $kind]
    lassign [check_wl $w $l] w l
    set counts [unit_counts $units]
    set rows [count rows $rows]
    if {$rows ni {1 2}} {
        error "rows: a mirror is drawn in 1 or 2 rows, got $rows"
    }
    set devices [lrange {A B C E F G} 0 [expr {[llength $counts] - 1}]]
    set ports {}
    foreach device $devices {
        lappend ports D$device
    }
    lappend ports G S B
    set name "vt_mirror_${kind}_w[size_tag $w]_l[size_tag $l]_u[join $counts x]_r${rows}"
    return [dict create primitive mirror name $name kind $kind w $w l $l \
        counts $counts devices $devices rows $rows model [model $kind] ports $ports \
        units [mirror_rows $counts $rows]]
}

# Guard ring around an inner box of the given size
proc vt::place::ring {kind width height {kit sky130A}} {
    variable min_box
    check_kit $kit
    set kind [kind $kind]
    set width [number width $width]
    set height [number height $height]
    foreach param {width height} {
        if {[set $param] < $min_box - 1e-9} {
            error "$param: a ring needs an inner box of at least $min_box um, got [set $param]"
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
            error "primitive: unknown primitive '$primitive'"
        }
    }
}

# Placement of the passive arrays
source [file join [file dirname [file normalize [info script]]] cap.tcl]
source [file join [file dirname [file normalize [info script]]] res.tcl]
