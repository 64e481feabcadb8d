# MIM capacitor arrays

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place netlist
puts "cap.test: MIM capacitor array placement, netlist, refusals and layout"


# Unit rows of one array entry
proc vt::test::cap_rows {spec} {
    return [dict get [vt::place::entry [concat caparray $spec]] units]
}

# Faults of the arrangement: ring, point symmetry and centroids
#
# Positions are doubled and taken from the array centre, so every centroid
# is compared in whole numbers and must be exactly zero.
proc vt::test::cap_arrangement_faults {rows} {
    set faults {}
    set size [llength $rows]
    set last [expr {$size - 1}]
    set sums [dict create]
    for {set row 0} {$row < $size} {incr row} {
        set units [lindex $rows $row]
        if {[llength $units] != $size} {
            lappend faults "row $row has [llength $units] units, not $size"
            continue
        }
        for {set column 0} {$column < $size} {incr column} {
            set unit [lindex $units $column]
            if {($row in [list 0 $last] || $column in [list 0 $last]) && $unit ne "D"} {
                lappend faults "ring place $row,$column holds $unit"
            }
            set image [lindex $rows [expr {$last - $row}] [expr {$last - $column}]]
            if {$image ne $unit} {
                lappend faults "place $row,$column holds $unit and its image $image"
            }
            if {![dict exists $sums $unit]} {
                dict set sums $unit {0 0}
            }
            lassign [dict get $sums $unit] x y
            dict set sums $unit [list [expr {$x + 2 * $column - $last}] \
                [expr {$y + 2 * $row - $last}]]
        }
    }
    dict for {unit sum} $sums {
        if {$sum ne {0 0}} {
            lappend faults "centroid of $unit is off the centre by $sum half pitches"
        }
    }
    return $faults
}

# Count of each letter in the rows
proc vt::test::cap_letters {rows} {
    set counts [dict create]
    foreach unit [concat {*}$rows] {
        dict incr counts $unit
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Arrangements with their sizes written out in the test: the inner grid is the
# smallest square that holds every unit, and the ring adds 2 to its side
set arrangements {
    {2 2:2}       {side 4 letters {A 2 B 2 D 12}}
    {10 2:8}      {side 6 letters {A 2 B 8 D 26}}
    {5 16:16:32}  {side 10 letters {A 16 B 16 C 32 D 36}}
    {5 4:16}      {side 7 letters {A 4 B 16 D 29}}
    {5 2:2:2}     {side 5 letters {A 2 B 2 C 2 D 19}}
    {5 32:32}     {side 10 letters {A 32 B 32 D 36}}
    {3 6:10}      {side 6 letters {A 6 B 10 D 20}}
    {3 2:4:8}     {side 6 letters {A 2 B 4 C 8 D 22}}
    {5 128:128}   {side 18 letters {A 128 B 128 D 68}}
    {5 2:2:2:2:2:2} {side 6 letters {A 2 B 2 C 2 D 24 E 2 F 2 G 2}}
}

set number 0
foreach {spec expected} $arrangements {
    test cap-1.[incr number] "caparray $spec has the grid and unit counts written out in the test" -body {
        set rows [vt::test::cap_rows $spec]
        list [llength $rows] [vt::test::cap_letters $rows]
    } -result [list [dict get $expected side] [dict get $expected letters]]

    test cap-1.[incr number] "caparray $spec has a dummy ring and every centroid on the centre" -body {
        vt::test::cap_arrangement_faults [vt::test::cap_rows $spec]
    } -result {}
}

test cap-1.[incr number] {a 32:32 array interleaves its units as a checkerboard} -body {
    set faults {}
    set rows [vt::test::cap_rows {5 32:32}]
    foreach row [lrange $rows 1 end-1] next [lrange $rows 2 end-1] {
        set inner [lrange $row 1 end-1]
        foreach left [lrange $inner 0 end-1] right [lrange $inner 1 end] {
            if {$left eq $right} {
                lappend faults "row [list $inner] has two $left side by side"
            }
        }
        if {$next ne "" && [lindex $next 1] eq [lindex $inner 0]} {
            lappend faults "column 1 repeats [lindex $inner 0]"
        }
    }
    set faults
} -result {}

# Split a netlist into its lines by kind
proc vt::test::cap_parse {path} {
    set result [dict create comments {} subckt {} ends {} devices {} other {}]
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        switch -glob -- $line {
            "" { }
            {\**} { dict lappend result comments $line }
            .subckt* { dict lappend result subckt $line }
            .ends* { dict lappend result ends $line }
            X* { dict lappend result devices $line }
            default { dict lappend result other $line }
        }
    }
    return $result
}

# Faults of the device lines, and the count of each instance prefix
proc vt::test::cap_devices {devices model side} {
    set faults {}
    set counts [dict create]
    set seen {}
    foreach line $devices {
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend faults "m=: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            lappend faults "not 6 fields: $line"
            continue
        }
        lassign $fields instance top bottom device_model width length
        if {$instance in $seen} {
            lappend faults "instance twice: $instance"
        }
        lappend seen $instance
        if {$device_model ne $model} {
            lappend faults "model: $line"
        }
        if {![regexp {^w=(\S+)$} $width -> value] || $value != $side} {
            lappend faults "w: $line"
        }
        if {![regexp {^l=(\S+)$} $length -> value] || $value != $side} {
            lappend faults "l: $line"
        }
        if {[regexp {^XD[0-9]+$} $instance]} {
            set nets {B B}
            dict incr counts D
        } elseif {[regexp {^XC([A-CE-G])[0-9]+$} $instance -> letter]} {
            set nets [list C${letter}T C${letter}B]
            dict incr counts $letter
        } else {
            lappend faults "instance name: $line"
            continue
        }
        if {[list $top $bottom] ne $nets} {
            lappend faults "nets: $line"
        }
    }
    return [list $faults [lsort -stride 2 -index 0 $counts]]
}

# Three sizes, with the numbers written out in the test: a 4 x 4 grid in a ring
# makes 36 units, 10 or 16 of them capacitors, and an 8 x 8 grid in a ring
# makes 100 units, 64 of them capacitors. The fourth capacitor is named E,
# because D marks a dummy.
set netlists {
    {10 2:8} {
        name vt_caparray_s10_u2x8 ports {CAT CAB CBT CBB B}
        side 10 counts {A 2 B 8 D 26}
    }
    {5 16:16:32} {
        name vt_caparray_s5_u16x16x32 ports {CAT CAB CBT CBB CCT CCB B}
        side 5 counts {A 16 B 16 C 32 D 36}
    }
    {2.5 2:2:4:8} {
        name vt_caparray_s2p5_u2x2x4x8 ports {CAT CAB CBT CBB CCT CCB CET CEB B}
        side 2.5 counts {A 2 B 2 C 4 D 20 E 8}
    }
}

set number 0
foreach {spec expected} $netlists {
    set name [dict get $expected name]

    test cap-2.[incr number] "$name is written whole, with its title, .subckt and .ends" -setup {
        set folder [vt::test::scratch cap]
    } -body {
        set path [vt::netlist::write [vt::place::entry [concat caparray $spec]] $folder]
        set netlist [vt::test::cap_parse $path]
        list [vt::test::contents $folder] [lindex [split [vt::test::slurp $path] \n] 0] \
            [dict get $netlist subckt] [dict get $netlist ends] [dict get $netlist other]
    } -cleanup {
        file delete -force $folder
    } -result [list [list $name.spice] "* $name, written by tile/cap.tcl" \
        [list ".subckt $name [dict get $expected ports]"] [list ".ends $name"] {}]

    test cap-2.[incr number] "$name has the unit and dummy lines, w and l written out in the test" -setup {
        set folder [vt::test::scratch cap]
    } -body {
        set path [vt::netlist::write [vt::place::entry [concat caparray $spec]] $folder]
        vt::test::cap_devices [dict get [vt::test::cap_parse $path] devices] \
            sky130_fd_pr__cap_mim_m3_1 [dict get $expected side]
    } -cleanup {
        file delete -force $folder
    } -result [list {} [dict get $expected counts]]
}

test cap-2.[incr number] {the device check finds a unit with m=, a wrong w and wrong nets} -body {
    lindex [vt::test::cap_devices {
        {XCA1 CAT CAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2}
        {XCA2 CAT CAB sky130_fd_pr__cap_mim_m3_1 w=4.995 l=5}
        {XCB1 CAT CBB sky130_fd_pr__cap_mim_m3_1 w=5 l=5}
        {XD1 B CAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5}
    } sky130_fd_pr__cap_mim_m3_1 5] 0
} -result {{m=: XCA1 CAT CAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2} {not 6 fields: XCA1 CAT CAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=2} {w: XCA2 CAT CAB sky130_fd_pr__cap_mim_m3_1 w=4.995 l=5} {nets: XCB1 CAT CBB sky130_fd_pr__cap_mim_m3_1 w=5 l=5} {nets: XD1 B CAB sky130_fd_pr__cap_mim_m3_1 w=5 l=5}}

# Status, stdout and whether stderr is one error line naming the parameter
proc vt::test::cap_refusal {run param} {
    set line [regexp "^error: $param: \[^\n\]*\n\$" [dict get $run stderr]]
    return [list [dict get $run status] [dict get $run stdout] $line]
}

# Refused entries, each with the parameter that its error must name
set under [format %.3f [expr {$vt::cap::min_side - 0.005}]]
set over [format %.3f [expr {$vt::cap::max_side + 0.005}]]
set refusals [list \
    {caparray 5 3:8} counts \
    {caparray 5 2:7} counts \
    {caparray 5 1:1} counts \
    {caparray 5 0:2} counts \
    {caparray 5 2:0} counts \
    {caparray 5 8} counts \
    {caparray 5 2:2:2:2:2:2:2} counts \
    {caparray 5 128:130} counts \
    {caparray 5 2:x} counts \
    {caparray 5 2.5:2} counts \
    {caparray 5 2:2:} counts \
    {caparray 5 -2:2} counts \
    {caparray 5 +2:2} counts \
    {caparray 5 0x2:2} counts \
    {caparray 5 2:1e1} counts \
    {caparray 5 { 2:2}} counts \
    {caparray 5 {}} counts \
    [list caparray $under 2:8] side \
    [list caparray $over 2:8] side \
    {caparray 5x 2:8} side \
    {caparray 0x10 2:8} side \
    {caparray 1e1 2:8} side \
    {caparray +5 2:8} side \
    {caparray -5 2:8} side \
    {caparray { 5} 2:8} side \
    {caparray 5.0001 2:8} side \
    {caparray {} 2:8} side \
    {caparray 5} caparray \
    {caparray 5 2:8 1} caparray \
]

set number 0
foreach {spec param} $refusals {
    test cap-3.[incr number] "netlist [list $spec] is refused naming $param and writes nothing" -setup {
        set out [vt::test::scratch cap]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list {*}[vt::test::cap_refusal $run $param] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result {1 {} 1 {}}
}

test cap-3.[incr number] {a caparray netlist for the kit nokit is refused and writes nothing} -setup {
    set out [vt::test::scratch cap]
} -body {
    set run [vt::test::generate --kit nokit netlist $out caparray 5 2:8]
    list {*}[vt::test::cap_refusal $run kit] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 {} 1 {}}

test cap-3.[incr number] {the error of an odd count names the rule and the counts} -setup {
    set out [vt::test::scratch cap]
} -body {
    dict get [vt::test::generate netlist $out caparray 5 3:8] stderr
} -cleanup {
    file delete -force $out
} -result "error: counts: each capacitor of a matched array needs an even unit count, got 3:8\n"

# Entries exactly at each limit are built
set number 0
foreach {spec name} [list \
    [list caparray $vt::cap::min_side 2:2] vt_caparray_s2_u2x2 \
    [list caparray $vt::cap::max_side 2:2] vt_caparray_s30_u2x2 \
    {caparray 5 2:2:2:2:2:2} vt_caparray_s5_u2x2x2x2x2x2 \
    {caparray 5 128:128} vt_caparray_s5_u128x128 \
] {
    test cap-4.[incr number] "netlist [list $spec] at a limit is written" -setup {
        set out [vt::test::scratch cap]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result [list 0 {} [list $name.spice]]
}

# Leading zeros and bare points are read as plain decimals
foreach {spec name} {
    {caparray 010 010:2} vt_caparray_s10_u10x2
    {caparray 5. 2:2} vt_caparray_s5_u2x2
    {caparray 02.50 002:2} vt_caparray_s2p5_u2x2
} {
    test cap-4.[incr number] "netlist [list $spec] is written as $name" -setup {
        set out [vt::test::scratch cap]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result [list 0 {} [list $name.spice]]
}

# Magic refusals
set number 0
foreach {spec param} [list \
    {caparray 5 3:8} counts \
    {caparray 5 2:7} counts \
    {caparray 5 8} counts \
    [list caparray $under 2:8] side \
    {caparray 5x 2:8} side \
] {
    test cap-5.[incr number] "Magic refuses [list $spec] naming $param and writes no layout" -setup {
        set out [vt::test::scratch magic]
    } -body {
        lassign [vt::test::magic $spec $out sky130A] status output
        list [expr {$status != 0}] [regexp -line "^error: $param: " $output] \
            [vt::test::layout_files $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 {}}
}

test cap-5.[incr number] {Magic refuses a caparray for the kit nokit and writes nothing} -setup {
    set out [vt::test::scratch magic]
} -body {
    lassign [vt::test::magic {caparray 5 2:8} $out nokit] status output
    list [expr {$status != 0}] [regexp -line {^error: kit: } $output] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

# Magic builds
set number 0
foreach {spec name} {
    {caparray 2 2:2} vt_caparray_s2_u2x2
    {caparray 10 2:8} vt_caparray_s10_u2x8
    {caparray 3 2:4:8} vt_caparray_s3_u2x4x8
    {caparray 2 2:2:2:2} vt_caparray_s2_u2x2x2x2
} {
    test cap-6.[incr number] "Magic builds [list $spec] and writes its GDS" -setup {
        set out [vt::test::scratch magic]
    } -body {
        lassign [vt::test::magic $spec $out sky130A] status output
        set gds [file join $out gds $name.gds]
        list $status [expr {[file isfile $gds] && [file size $gds] > 0}]
    } -cleanup {
        file delete -force $out
    } -result {0 1}
}

cleanupTests
