# Current mirror placement and netlist

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place netlist
puts "mirror.test: mirror rows, legal sizes and netlist"

# Mean unit position of each device in each row, the row centre being 0
proc vt::test::row_centroids {rows} {
    set result {}
    foreach row $rows {
        set units [lrange $row 1 end-1]
        set centre [expr {([llength $units] - 1) / 2.0}]
        set sums [dict create]
        set counts [dict create]
        foreach unit $units index [lsearch -all $units *] {
            dict incr counts $unit
            if {![dict exists $sums $unit]} {
                dict set sums $unit 0.0
            }
            dict set sums $unit [expr {[dict get $sums $unit] + $index - $centre}]
        }
        set row_result {}
        foreach unit [lsort [dict keys $counts]] {
            lappend row_result $unit [expr {[dict get $sums $unit] / [dict get $counts $unit]}]
        }
        lappend result $row_result
    }
    return $result
}

# Sums of each device's unit positions over the whole array, from its centre
#
# Every row is centred on one axis, as the layout draws it. A unit's x is
# counted in half pitches and its y in half rows, so the sums are whole
# numbers and a device is centred exactly when both of its sums are 0.
# Returns {device {count x_sum y_sum} ...} in device order.
proc vt::test::array_sums {rows} {
    set sums [dict create]
    set row_count [llength $rows]
    foreach row $rows row_index [lsearch -all $rows *] {
        set units [lrange $row 1 end-1]
        set length [llength $units]
        foreach unit $units index [lsearch -all $units *] {
            if {![dict exists $sums $unit]} {
                dict set sums $unit {0 0 0}
            }
            lassign [dict get $sums $unit] count x y
            dict set sums $unit [list [incr count] \
                [expr {$x + 2 * $index - ($length - 1)}] \
                [expr {$y + 2 * $row_index - ($row_count - 1)}]]
        }
    }
    set result {}
    foreach unit [lsort [dict keys $sums]] {
        lappend result $unit [dict get $sums $unit]
    }
    return $result
}

# Unit count of each row, dummies left out
proc vt::test::row_lengths {rows} {
    return [lmap row $rows {expr {[llength $row] - 2}}]
}

# Count the lines of a netlist by their first field's device letter
proc vt::test::device_lines {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X([A-Z])[0-9]+ } $line -> letter]} {
            dict incr counts $letter
        }
    }
    return $counts
}

# Rows written out in the test
test mirror-1.1 {a 1:4 mirror in one row puts the diode unit in the centre} -body {
    dict get [vt::place::mirror n 5 2 1:4 1] units
} -result {{D B B A B B D}}

test mirror-1.2 {a 2:2 mirror in one row is A B B A} -body {
    dict get [vt::place::mirror n 5 2 2:2 1] units
} -result {{D A B B A D}}

test mirror-1.3 {a 2:4:4 mirror in two rows repeats D B C A C B D} -body {
    dict get [vt::place::mirror p 2 1 2:4:4 2] units
} -result {{D B C A C B D} {D B C A C B D}}

test mirror-1.4 {unequal counts give mirrored rows in both orders} -body {
    list [dict get [vt::place::mirror n 5 2 2:4 1] units] \
        [dict get [vt::place::mirror n 5 2 4:2 1] units]
} -result {{{D B A B B A B D}} {{D A B A A B A D}}}

# Centroids, each device on the row centre in the palindrome rows
foreach {units rows} {
    1:2 1 1:4 1 2:2 1 8:8 1 2:8 1 4:8 1 1:2:2 1 3:2:2 1 2:4:4 1
    8:8 2 2:8 2 4:8 2 2:4:4 2 4:4:4:4:4:4 2
} {
    set placement [vt::place::mirror n 5 2 $units $rows]
    test mirror-2.$units.r$rows "every device of $units in $rows row(s) is centred" -body {
        set offsets {}
        foreach row [vt::test::row_centroids [dict get $placement units]] {
            foreach {unit offset} $row {
                lappend offsets $offset
            }
        }
        lsort -unique $offsets
    } -result 0.0
}

test mirror-2.x {the centroid test sees a row that is off centre} -body {
    vt::test::row_centroids {{D A A B D}}
} -result {{A -0.5 B 1.0}}

# Refusals
test mirror-3.1 {two odd unit counts in one row are refused} -body {
    vt::place::mirror n 5 2 3:5 1
} -returnCodes error -match glob -result {units: a mirror row holds at most one device with an odd unit count*3:5*}

test mirror-3.2 {1:1 in one row is refused} -body {
    vt::place::mirror n 5 2 1:1 1
} -returnCodes error -match glob -result {units: *odd unit count*}

test mirror-3.3 {an odd count in two rows is refused} -body {
    vt::place::mirror n 5 2 1:4 2
} -returnCodes error -match glob -result {units: a mirror in 2 rows needs an even unit count*1:4}

test mirror-3.4 {2:2 in two rows, 1:1 a row, is drawn point-symmetric} -body {
    dict get [vt::place::mirror n 5 2 2:2 2] units
} -result {{D A B D} {D B A D}}

test mirror-3.5 {4:4 in two rows is accepted} -body {
    dict get [vt::place::mirror n 5 2 4:4 2] units
} -result {{D A B B A D} {D A B B A D}}

test mirror-3.6 {a ratio that is not whole is refused} -body {
    vt::place::mirror n 5 2 1:2.5 1
} -returnCodes error -match glob -result {units: each device needs a whole decimal number of units*'2.5'*}

test mirror-3.6b {a one-finger diode, half a unit, is refused} -body {
    vt::place::mirror n 5 2 0.5:4 1
} -returnCodes error -match glob -result {units: each device needs a whole decimal number of units*'0.5'*}

test mirror-3.7 {a zero unit count is refused} -body {
    vt::place::mirror n 5 2 0:4 1
} -returnCodes error -match glob -result {units: *'0'*}

test mirror-3.8 {a diode alone is refused} -body {
    vt::place::mirror n 5 2 4 1
} -returnCodes error -match glob -result {units: a mirror needs a diode and at least one output*}

test mirror-3.9 {a garbled ratio is refused} -body {
    vt::place::mirror n 5 2 1:x 1
} -returnCodes error -match glob -result {units: *'x'*}

test mirror-3.10 {W just under the kit minimum is refused, and accepted at it} -body {
    list [catch {vt::place::mirror n 0.415 0.5 1:2 1} message] $message \
        [dict get [vt::place::mirror n 0.42 0.5 1:2 1] w]
} -match glob -result {1 {w: *kit minimum*} 0.42}

test mirror-3.11 {L just under the kit minimum is refused, and accepted at it} -body {
    list [catch {vt::place::mirror p 0.42 0.495 1:2 1} message] $message \
        [dict get [vt::place::mirror p 0.42 0.5 1:2 1] l]
} -match glob -result {1 {l: *kit minimum*} 0.5}

test mirror-3.12 {three rows are refused} -body {
    vt::place::mirror n 5 2 4:4 3
} -returnCodes error -result {rows: a mirror is drawn in 1, 2 or 4 rows, got 3}

test mirror-3.12b {five rows are refused} -body {
    vt::place::mirror n 5 2 4:4 5
} -returnCodes error -result {rows: a mirror is drawn in 1, 2 or 4 rows, got 5}

test mirror-3.13 {the made-up kit nokit is refused} -body {
    vt::place::mirror n 5 2 1:4 1 nokit
} -returnCodes error -result {kit: only sky130A is supported, got 'nokit'}

test mirror-3.14 {an entry with a missing argument is refused} -body {
    vt::place::entry {mirror n 5 2 1:4}
} -returnCodes error -match glob -result {mirror: takes kind w l units rows*}

# Counts read as decimal, and malformed counts
test mirror-6.1 {a unit count of 010 is ten, never octal eight} -body {
    set placement [vt::place::mirror n 1 1 1:010 1]
    list [dict get $placement name] [dict get $placement counts] [dict get $placement units]
} -result {vt_mirror_n_w1_l1_u1x10_r1 {1 10} {{D B B B B B A B B B B B D}}}

set number 1
foreach units {0x2:2 2:0x2 1e1:2 +2:2 2:-2 { 2:2} 2:2. 2:: {}} {
    test mirror-6.[incr number] "units '$units' are refused" -body [list \
        vt::place::mirror n 5 2 $units 1
    ] -returnCodes error -match glob -result {units: *}
}

foreach rows {0x1 1e0 +1 -1 01.0 {}} {
    test mirror-6.[incr number] "rows '$rows' are refused" -body [list \
        vt::place::mirror n 5 2 2:2 $rows
    ] -returnCodes error -match glob -result {rows: *}
}

test mirror-6.[incr number] {rows of 02 are read as 2} -body {
    dict get [vt::place::mirror n 5 2 4:4 02] rows
} -result 2

# At most 64 units a device and 128 in all
set number 0
foreach {units rows} {64:64 1 64:64 2 2:64:62 1 64:2 1} {
    test mirror-7.[incr number] "$units in $rows row(s) is accepted" -body [list \
        dict get [vt::place::mirror n 0.42 0.5 $units $rows] counts
    ] -result [split $units :]
}

foreach {units rule} {
    65:2 {units: a mirror device holds at most 64 units, got 65 in 65:2}
    2:65 {units: a mirror device holds at most 64 units, got 65 in 2:65}
    66:66 {units: a mirror device holds at most 64 units, got 66 in 66:66}
    64:64:2 {units: a mirror holds at most 128 units in all, got 130 in 64:64:2}
    2:64:64 {units: a mirror holds at most 128 units in all, got 130 in 2:64:64}
    1:400000 {units: a mirror device holds at most 64 units, got 400000 in 1:400000}
} {
    test mirror-7.[incr number] "$units is refused" -body [list \
        vt::place::mirror n 0.42 0.5 $units 1
    ] -returnCodes error -result $rule
}

# A row of at most 1000 um: 48 units at L 9.81 um are 999.99 um long and 28
# units at L 16.845 um are 1000.02 um long, worked out in place.test
foreach {units rows} {24:24 1 48:48 2 2:44:2 1} {
    test mirror-7.[incr number] "$units in $rows row(s) at L 9.81 um, a row of 999.99 um, is accepted" -body [list \
        dict get [vt::place::mirror p 0.42 9.81 $units $rows] name
    ] -match glob -result vt_mirror_p_w0p42_l9p81_*
}

foreach {units rows} {14:14 1 28:28 2 26:2 1} {
    test mirror-7.[incr number] "$units in $rows row(s) at L 16.845 um, a row of 1000.02 um, is refused" -body [list \
        vt::place::mirror n 0.42 16.845 $units $rows
    ] -returnCodes error -result {units: a row of 28 units at L 16.845 um is 1000.02 um long with its dummies, over the limit of 1000 um}
}

# Point symmetry, rows written out in the test
test mirror-8.1 {the op-amp tail 2:16:14 in four rows holds 8 units a row, A on the inner pair} -body {
    dict get [vt::place::mirror p 12 8 2:16:14 4] units
} -result {{D B C B C B C B C D} {D B C B A C B C B D} {D B C B C A B C B D} {D C B C B C B C B D}}

test mirror-8.2 {2:2:6 in four rows gives rows of 2, 3, 3 and 2 units} -body {
    dict get [vt::place::mirror n 20 2 2:2:6 4] units
} -result {{D B C D} {D C A C D} {D C A C D} {D C B D}}

test mirror-8.3 {2:6 in two rows, 1:3 a row, is drawn point-symmetric} -body {
    dict get [vt::place::mirror n 1 2 2:6 2] units
} -result {{D B A B B D} {D B B A B D}}

test mirror-8.4 {2:2 in four rows, the smallest, puts one unit in each row} -body {
    dict get [vt::place::mirror n 5 2 2:2 4] units
} -result {{D B D} {D A D} {D A D} {D B D}}

test mirror-8.5 {a two-row mirror that the palindrome takes is drawn as before} -body {
    dict get [vt::place::mirror n 5 2 2:8 2] units
} -result {{D B B A B B D} {D B B A B B D}}

# Point symmetry over a sweep of counts
set number 5
foreach {units rows} {
    2:2 2 2:6 2 6:10 2 2:2:2 2 2:6:10:14 2
    2:2 4 2:4 4 2:6 4 4:4 4 2:16:14 4 2:2:14 4 8:10:2 4 2:2:6 4 6:6:6 4
    2:4:6:8:10 4 2:2:2:2:2:2 4 4:4:4:4:4:4 4 64:64 4 2:64:62 4 2:64:60 4
} {
    set placement [vt::place::mirror n 1 1 $units $rows]
    set unit_rows [dict get $placement units]
    set expected {}
    foreach device [dict get $placement devices] count [split $units :] {
        lappend expected $device $count
    }
    test mirror-8.[incr number] "every device of $units in $rows rows is centred in x and y" -body {
        set sums {}
        foreach {unit sum} [vt::test::array_sums $unit_rows] {
            lappend sums [lrange $sum 1 2]
        }
        lsort -unique $sums
    } -result {{0 0}}

    test mirror-8.[incr number] "$units in $rows rows holds every unit once, with dummies at the row ends" -body {
        set counts {}
        foreach {unit sum} [vt::test::array_sums $unit_rows] {
            lappend counts $unit [lindex $sum 0]
        }
        set ends [lsort -unique [concat {*}[lmap row $unit_rows {list [lindex $row 0] [lindex $row end]}]]]
        list $counts $ends
    } -result [list $expected D]

    test mirror-8.[incr number] "each row of $units in $rows rows is the reverse of its partner" -body {
        set faults {}
        foreach row $unit_rows index [lsearch -all $unit_rows *] {
            set partner [lindex $unit_rows end-$index]
            if {$row ne [lreverse $partner]} {
                lappend faults $index
            }
        }
        set faults
    } -result {}

    test mirror-8.[incr number] "the rows of $units in $rows rows differ by at most one unit" -body {
        set lengths [vt::test::row_lengths $unit_rows]
        list [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths] <= 1}] \
            [tcl::mathop::+ {*}$lengths] [llength $lengths]
    } -result [list 1 [tcl::mathop::+ {*}[split $units :]] $rows]

    test mirror-8.[incr number] "each device of $units in $rows rows is split evenly over the row pairs" -body {
        set faults {}
        foreach device [lsort -unique [concat {*}[lmap row $unit_rows {lrange $row 1 end-1}]]] {
            set per_row [lmap row $unit_rows {llength [lsearch -all $row $device]}]
            if {[tcl::mathfunc::max {*}$per_row] - [tcl::mathfunc::min {*}$per_row] > 1} {
                lappend faults "$device $per_row"
            }
        }
        set faults
    } -result {}
}

test mirror-8.[incr number] {the centroid sums see a device off the array centre in x} -body {
    vt::test::array_sums {{D A B D} {D A B D}}
} -result {A {2 -2 0} B {2 2 0}}

test mirror-8.[incr number] {the centroid sums see a device off the array centre in y} -body {
    vt::test::array_sums {{D A A D} {D B B D}}
} -result {A {2 0 -2} B {2 0 2}}

test mirror-8.[incr number] {the centroid sums centre a shorter row on the longer one} -body {
    vt::test::array_sums {{D B D} {D A B A D} {D A B A D} {D B D}}
} -result {A {4 0 0} B {4 0 0}}

# Four-row refusals, each just past its limit
test mirror-9.1 {one unit of a device in four rows is refused, as the op-amp bias 8:10:1} -body {
    vt::place::mirror n 1 2 8:10:1 4
} -returnCodes error -result {units: a mirror in 4 rows needs an even unit count for every device, got 8:10:1}

test mirror-9.2 {three units of a device in four rows are refused, and two or four taken} -body {
    list [catch {vt::place::mirror n 5 2 2:3 4} message] $message \
        [vt::test::row_lengths [dict get [vt::place::mirror n 5 2 2:2 4] units]] \
        [vt::test::row_lengths [dict get [vt::place::mirror n 5 2 2:4 4] units]]
} -result {1 {units: a mirror in 4 rows needs an even unit count for every device, got 2:3} {1 1 1 1} {1 2 2 1}}

test mirror-9.3 {an odd count in two rows is still refused under point symmetry} -body {
    vt::place::mirror n 5 2 2:3 2
} -returnCodes error -result {units: a mirror in 2 rows needs an even unit count for every device, got 2:3}

set number 3
foreach {units rule} {
    66:64 {units: a mirror device holds at most 64 units, got 66 in 66:64}
    64:66 {units: a mirror device holds at most 64 units, got 66 in 64:66}
    64:62:4 {units: a mirror holds at most 128 units in all, got 130 in 64:62:4}
    4:62:64 {units: a mirror holds at most 128 units in all, got 130 in 4:62:64}
} {
    test mirror-9.[incr number] "$units in four rows is refused" -body [list \
        vt::place::mirror n 0.42 0.5 $units 4
    ] -returnCodes error -result $rule
}

test mirror-9.[incr number] {64:64 and 64:62:2 in four rows, 128 units, are taken} -body {
    list [vt::test::row_lengths [dict get [vt::place::mirror n 0.42 0.5 64:64 4] units]] \
        [vt::test::row_lengths [dict get [vt::place::mirror n 0.42 0.5 64:62:2 4] units]]
} -result {{32 32 32 32} {32 32 32 32}}

# Rows of 32 units are 999.96 um long at L 14.755 um and 1000.29 um at
# L 14.76 um, from (units + 1)(0.78 + 2 L) + 0.39 um.
test mirror-9.[incr number] {64:64 in four rows at L 14.755 um, rows of 999.96 um, is taken} -body {
    dict get [vt::place::mirror p 0.42 14.755 64:64 4] name
} -result vt_mirror_p_w0p42_l14p755_u64x64_r4

test mirror-9.[incr number] {64:64 in four rows at L 14.76 um, rows of 1000.29 um, is refused} -body {
    vt::place::mirror p 0.42 14.76 64:64 4
} -returnCodes error -result {units: a row of 32 units at L 14.76 um is 1000.29 um long with its dummies, over the limit of 1000 um}

test mirror-9.[incr number] {the longest of unequal rows sets the limit, 32 units of 2:64:60 at L 14.76 um} -body {
    set rows [vt::place::mirror_rows {2 64 60} 4]
    list [vt::test::row_lengths $rows] [catch {vt::place::mirror p 0.42 14.76 2:64:60 4} message] $message
} -result {{31 32 32 31} 1 {units: a row of 32 units at L 14.76 um is 1000.29 um long with its dummies, over the limit of 1000 um}}

test mirror-9.[incr number] {rows of 02 and 04 are read as 2 and 4} -body {
    list [dict get [vt::place::mirror n 5 2 2:2 02] rows] [dict get [vt::place::mirror n 5 2 2:2 04] rows]
} -result {2 4}

# Netlist, counts written out in the test
test mirror-4.1 {the 1:4 mirror netlist holds 2 diode fingers, 8 output fingers and 2 dummies} -body {
    set text [vt::netlist::text [vt::place::mirror n 5 2 1:4 1]]
    vt::test::device_lines $text
} -result {D 2 B 8 A 2}

test mirror-4.2 {the 8:8 mirror in two rows holds 16 fingers a device and 4 dummies} -body {
    set counts [vt::test::device_lines [vt::netlist::text [vt::place::mirror n 5 2 8:8 2]]]
    list [dict get $counts A] [dict get $counts B] [dict get $counts D]
} -result {16 16 4}

test mirror-4.3 {every finger has its drain, the common gate, the source and the bulk} -body {
    set text [vt::netlist::text [vt::place::mirror p 2 1 2:4:4 2]]
    set bad {}
    foreach line [split $text \n] {
        if {![regexp {^X([A-Z])[0-9]+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$} $line \
                -> letter drain gate source bulk model w l]} {
            continue
        }
        set want [expr {$letter eq "D" ? "S S S B" : "D$letter G S B"}]
        if {"$drain $gate $source $bulk" ne $want || $model ne "sky130_fd_pr__pfet_g5v0d10v5"
                || $w != 2 || $l != 1} {
            lappend bad $line
        }
    }
    list $bad [regexp -line {^\.subckt vt_mirror_p_w2_l1_u2x4x4_r2 DA DB DC G S B$} $text] \
        [regexp {m=} $text]
} -result {{} 1 0}

test mirror-4.4 {the finger counts are twice the unit counts} -body {
    set counts [vt::test::device_lines [vt::netlist::text [vt::place::mirror p 2 1 2:4:4 2]]]
    list [dict get $counts A] [dict get $counts B] [dict get $counts C] [dict get $counts D]
} -result {4 8 8 4}

test mirror-4.5 {a fourth device is named E, so no device takes the dummy letter D} -body {
    set placement [vt::place::mirror n 5 2 2:2:2:2 1]
    set counts [vt::test::device_lines [vt::netlist::text $placement]]
    list [dict get $placement ports] [dict get $counts E] [dict get $counts D]
} -result {{DA DB DC DE G S B} 4 2}

test mirror-4.6 {the tail in four rows lists the same fingers as in one row, and two dummies a row} -body {
    set lists {}
    foreach rows {1 4} {
        set fingers {}
        foreach line [split [vt::netlist::text [vt::place::mirror p 12 8 2:16:14 $rows]] \n] {
            if {[regexp {^X[ABC][0-9]+ (.*)$} $line -> rest]} {
                lappend fingers $rest
            }
        }
        lappend lists [lsort $fingers]
    }
    set counts [vt::test::device_lines [vt::netlist::text [vt::place::mirror p 12 8 2:16:14 4]]]
    list [expr {[lindex $lists 0] eq [lindex $lists 1]}] [llength [lindex $lists 1]] \
        [dict get $counts A] [dict get $counts B] [dict get $counts C] [dict get $counts D]
} -result {1 64 4 32 28 8}

# Command-line refusal writes nothing
test mirror-5.1 {a refused mirror writes no netlist} -setup {
    set out [vt::test::scratch mirror]
} -body {
    set run [vt::test::generate netlist $out mirror n 5 2 3:5 1]
    list [dict get $run status] [string match "error: units: *" [dict get $run stderr]] \
        [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

test mirror-5.2 {Magic refuses the same mirror and writes no layout} -setup {
    set out [vt::test::scratch mirror]
} -body {
    lassign [vt::test::magic {mirror n 5 2 3:5 1} $out sky130A] status output
    list $status [vt::test::layout_files $out]
} -cleanup {
    file delete -force $out
} -result {1 {}}

# Rows of the drawn layout, top first, as {units left right} in internal units
#
# A left dummy is placed as drawn and a right dummy mirrored, so the row
# runs from the left dummy's origin to the right dummy's.
proc vt::test::drawn_rows {path} {
    set rows [dict create]
    set cell ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^use (\S+) } $line -> cell]} {
            continue
        }
        if {![string match vt_?dum_* $cell] && ![string match vt_?fet_* $cell]} {
            continue
        }
        if {![regexp {^transform (-?1) 0 (-?\d+) 0 1 (-?\d+)$} $line -> sense x y]} {
            continue
        }
        if {![dict exists $rows $y]} {
            dict set rows $y {0 {} {}}
        }
        lassign [dict get $rows $y] units left right
        if {[string match vt_?dum_* $cell]} {
            if {$sense == 1} {
                set left $x
            } else {
                set right $x
            }
        } else {
            incr units
        }
        dict set rows $y [list $units $left $right]
        set cell ""
    }
    set result {}
    foreach y [lsort -integer -decreasing [dict keys $rows]] {
        lappend result [dict get $rows $y]
    }
    return $result
}

test mirror-5.3 {Magic draws 2:2:6 in four rows with every row centred on one axis} -setup {
    set out [vt::test::scratch mirror]
} -body {
    puts "mirror.test: Magic build of mirror n 1 2 2:2:6 4"
    lassign [vt::test::magic {mirror n 1 2 2:2:6 4} $out sky130A] status output
    set rows [vt::test::drawn_rows [file join $out mag vt_mirror_n_w1_l2_u2x2x6_r4.mag]]
    set units [lmap row $rows {lindex $row 0}]
    set axes [lsort -unique [lmap row $rows {expr {[lindex $row 1] + [lindex $row 2]}}]]
    set spans [lmap row $rows {expr {[lindex $row 2] - [lindex $row 1]}}]

    # A unit is 2 strip + 2 L = 4.78 um, 956 steps of 5 nm
    list $status $units [llength $axes] [expr {[lindex $spans 1] - [lindex $spans 0]}] \
        [expr {[lindex $spans 3] == [lindex $spans 0] && [lindex $spans 2] == [lindex $spans 1]}]
} -cleanup {
    file delete -force $out
} -result {0 {2 3 3 2} 1 956 1}

test mirror-5.4 {the drawn-row reader sees a row that is off the axis} -setup {
    set folder [vt::test::scratch mirror]
    set path [file join $folder shifted.mag]
    set channel [open $path w]
    puts $channel "use vt_ndum_w1_l2  a\ntransform 1 0 0 0 1 0\nuse vt_nfet_w1_l2  b\ntransform 1 0 478 0 1 0"
    puts $channel "use vt_ndum_w1_l2  c\ntransform -1 0 1912 0 1 0\nuse vt_ndum_w1_l2  d\ntransform 1 0 0 0 1 -500"
    puts $channel "use vt_nfet_w1_l2  e\ntransform 1 0 478 0 1 -500\nuse vt_ndum_w1_l2  f\ntransform -1 0 956 0 1 -500"
    close $channel
} -body {
    vt::test::drawn_rows $path
} -cleanup {
    file delete -force $folder
} -result {{1 0 1912} {1 0 956}}

cleanupTests
