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

# Centroids, each device on the row centre
foreach units {1:2 1:4 2:2 8:8 2:8 4:8 1:2:2 3:2:2 2:4:4} {
    foreach rows {1 2} {
        if {[catch {vt::place::mirror n 5 2 $units $rows} placement]} {
            continue
        }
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

test mirror-3.4 {2:2 in two rows is refused, since each row holds 1:1} -body {
    vt::place::mirror n 5 2 2:2 2
} -returnCodes error -match glob -result {units: *odd unit count*1:1 a row}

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
} -returnCodes error -match glob -result {rows: *}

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

cleanupTests
