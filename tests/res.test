# Resistor arrays

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place netlist
puts "res.test: res_high_po arrays, their netlists, refusals and layouts"

# Device lines of a subcircuit as {instance end1 end2 bulk model l}
#
# Any line that is not a comment, .subckt, .ends or a resistor instance of
# exactly that form is returned in other, so that a garbled netlist fails.
proc vt::test::res_parse {text} {
    set result [dict create subckt {} ends {} devices {} other {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- $line {
            .subckt* { dict lappend result subckt $fields }
            .ends* { dict lappend result ends $line }
            X* {
                if {[llength $fields] == 6 && [regexp {^l=(\S+)$} [lindex $fields 5] -> l]
                        && [string is double -strict $l]} {
                    dict lappend result devices [lreplace $fields 5 5 $l]
                } else {
                    dict lappend result other $line
                }
            }
            default { dict lappend result other $line }
        }
    }
    return $result
}

# Body width of a res_high_po model name, such as 1.41 for _1p41
proc vt::test::res_width {model} {
    if {![regexp {^sky130_fd_pr__res_high_po_([0-9])p([0-9][0-9])$} $model -> units hundredths]} {
        error "model: not a width-specific res_high_po model: '$model'"
    }
    return [expr {$units + [scan $hundredths %d] / 100.0}]
}

# Segment count of each resistor, walked from its _P port to its _N port
#
# Every device between the two ports must be used once, every inner net must
# join exactly two device ends, and each device's bulk must be on B. Devices
# whose ends and bulk are all on B are counted as dummies. Returns a dict of
# counts by resistor letter and D, or a list of faults.
proc vt::test::res_chains {devices ports} {
    set faults {}
    set ends [dict create]
    set dummies 0
    set index 0
    foreach device $devices {
        lassign $device instance first second bulk
        if {$bulk ne "B"} {
            lappend faults "bulk of $instance on $bulk"
        }
        if {$first eq "B" && $second eq "B"} {
            incr dummies
        } else {
            dict lappend ends $first $index
            dict lappend ends $second $index
        }
        incr index
    }
    set used {}
    set counts [dict create]
    foreach port $ports {
        if {![regexp {^R([A-Z])_P$} $port -> letter]} {
            continue
        }
        set net $port
        set count 0
        while {$net ne "R${letter}_N"} {
            set next {}
            foreach candidate [expr {[dict exists $ends $net] ? [dict get $ends $net] : {}}] {
                if {$candidate ni $used} {
                    lappend next $candidate
                }
            }
            if {[llength $next] != 1} {
                lappend faults "R$letter: [llength $next] unused device ends on $net"
                break
            }
            set device [lindex $devices $next]
            lappend used $next
            incr count
            set net [expr {[lindex $device 1] eq $net ? [lindex $device 2] : [lindex $device 1]}]
            if {$net ni [list R${letter}_N] && [llength [dict get $ends $net]] != 2} {
                lappend faults "R$letter: net $net joins [llength [dict get $ends $net]] device ends"
            }
        }
        dict set counts $letter $count
    }
    dict set counts D $dummies
    if {[llength $used] + $dummies != [llength $devices]} {
        lappend faults "[expr {[llength $devices] - [llength $used] - $dummies}] devices on no chain"
    }
    if {[llength $faults]} {
        return $faults
    }
    return $counts
}

# Size of every device line as model, W and L, sorted
proc vt::test::res_sizes {devices} {
    set result {}
    foreach device $devices {
        set model [lindex $device 4]
        lappend result [list $model [res_width $model] [expr {[lindex $device 5] + 0.0}]]
    }
    return [lsort $result]
}

# Two sizes with the numbers written out in the test
set sizes {
    {resarray 0.35 0.51 2:2} {
        name vt_resarray_w0p35_l0p51_u2x2 segment vt_rhpo_w0p35_l0p51
        model sky130_fd_pr__res_high_po_0p35
        w 0.35 l 0.51 counts {A 2 B 2 D 2} lines 6
        units {{D A B B A D}} ports {RA_P RA_N RB_P RB_N B}
    }
    {resarray 1.41 4 2:4} {
        name vt_resarray_w1p41_l4_u2x4 segment vt_rhpo_w1p41_l4
        model sky130_fd_pr__res_high_po_1p41
        w 1.41 l 4.0 counts {A 2 B 4 D 2} lines 8
        units {{D B A B B A B D}} ports {RA_P RA_N RB_P RB_N B}
    }
}

# Placement
set number 0
foreach {spec expected} $sizes {
    set name [dict get $expected name]

    test res-1.[incr number] "$name is named and ordered as written out in the test" -body {
        set placement [vt::place::entry $spec]
        list [dict get $placement name] [dict get $placement model] \
            [dict get $placement units] [dict get $placement ports]
    } -result [list $name [dict get $expected model] [dict get $expected units] \
        [dict get $expected ports]]
}

test res-1.[incr number] {every sequence is a palindrome between two dummies} -body {
    set faults {}
    foreach spec {
        {resarray 0.35 0.51 2:2} {resarray 1.41 4 2:4} {resarray 0.69 6 4:8:12}
        {resarray 0.35 1 2:6} {resarray 0.35 1 2:2:2:2:2:2} {resarray 2.85 1 10:6}
    } {
        set units [lindex [dict get [vt::place::entry $spec] units] 0]
        if {$units ne [lreverse $units] || [lindex $units 0] ne "D"
                || [llength [lsearch -all $units D]] != 2} {
            lappend faults "$spec: $units"
        }
    }
    set faults
} -result {}

test res-1.[incr number] {the 1:2 reference puts both centroids on the array centre} -body {
    set units [lindex [dict get [vt::place::entry {resarray 1.41 4 2:4}] units] 0]
    set result {}
    foreach resistor {A B} {
        set positions [lsearch -all $units $resistor]
        lappend result $resistor [llength $positions] \
            [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
    }
    set result
} -result {A 2 3.5 B 4 3.5}

test res-1.[incr number] {links that share a track never overlap} -body {
    set faults {}
    foreach spec {{resarray 1.41 4 2:4} {resarray 0.69 6 4:8:12} {resarray 0.35 1 8:8:8}} {
        set links [dict get [vt::place::entry $spec] links]
        foreach first $links {
            foreach second $links {
                lassign $first net side from to track
                lassign $second other other_side other_from other_to other_track
                if {$net ne $other && $side eq $other_side && $track == $other_track
                        && $from <= $other_to && $other_from <= $to} {
                    lappend faults "$spec: $net and $other"
                }
            }
        }
    }
    set faults
} -result {}

# Written netlists
set number 0
foreach {spec expected} $sizes {
    set name [dict get $expected name]

    test res-2.[incr number] "$name is written whole under its own name" -setup {
        set folder [vt::test::scratch res]
    } -body {
        set path [vt::netlist::write [vt::place::entry $spec] $folder]
        list [file tail $path] [vt::test::contents $folder]
    } -cleanup {
        file delete -force $folder
    } -result [list $name.spice [list $name.spice]]

    test res-2.[incr number] "$name has its title, one .subckt with the ports and no m=" -body {
        set text [vt::netlist::text [vt::place::entry $spec]]
        set netlist [vt::test::res_parse $text]
        list [lindex [split $text \n] 0] [dict get $netlist subckt] [dict get $netlist ends] \
            [dict get $netlist other] [regexp -nocase {(^|\s)m\s*=} $text]
    } -result [list "* $name, written by tile/res.tcl" \
        [list [list .subckt $name {*}[dict get $expected ports]]] [list ".ends $name"] {} 0]

    test res-2.[incr number] "$name has the segments and dummies written out in the test" -body {
        set netlist [vt::test::res_parse [vt::netlist::text [vt::place::entry $spec]]]
        set devices [dict get $netlist devices]
        list [llength $devices] [vt::test::res_chains $devices [dict get $expected ports]]
    } -result [list [dict get $expected lines] [dict get $expected counts]]

    test res-2.[incr number] "every line of $name has the model, W and L written out in the test" -body {
        set netlist [vt::test::res_parse [vt::netlist::text [vt::place::entry $spec]]]
        lsort -unique [vt::test::res_sizes [dict get $netlist devices]]
    } -result [list [list [dict get $expected model] [dict get $expected w] [dict get $expected l]]]
}

test res-2.[incr number] {internal nets are named after their resistor} -body {
    set netlist [vt::test::res_parse [vt::netlist::text [vt::place::entry {resarray 1.41 4 2:4}]]]
    set nets {}
    foreach device [dict get $netlist devices] {
        lappend nets {*}[lrange $device 1 2]
    }
    lsort -unique $nets
} -result {B RA_1 RA_N RA_P RB_1 RB_2 RB_3 RB_N RB_P}

test res-2.[incr number] {the chain check finds a garbled netlist} -body {
    set text [vt::netlist::text [vt::place::entry {resarray 1.41 4 2:4}]]
    set broken [string map {"RB_2 RB_3 B" "RB_2 RB_3 RB_3"} $text]
    set netlist [vt::test::res_parse $broken]
    set chains [vt::test::res_chains [dict get $netlist devices] {RA_P RA_N RB_P RB_N B}]
    set unparsed [vt::test::res_parse [string map {l=4 l=four} $text]]
    list [string match "bulk of *" [lindex $chains 0]] [llength [dict get $unparsed other]]
} -result {1 8}

test res-2.[incr number] {a long L is written with every digit} -body {
    set netlist [vt::test::res_parse [vt::netlist::text [vt::place::entry {resarray 0.69 99.995 2:2}]]]
    lsort -unique [lmap device [dict get $netlist devices] {lindex $device 5}]
} -result {99.995}

# Legal limits
test res-3.1 {every width of the kit is accepted under its own model} -body {
    set result {}
    foreach w {0.35 0.69 1.41 2.85 5.73} {
        lappend result [dict get [vt::place::entry [list resarray $w 1 2:2]] model]
    }
    set result
} -result {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69\
    sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85\
    sky130_fd_pr__res_high_po_5p73}

test res-3.2 {L exactly at the minimum and six resistors are accepted} -body {
    list [dict get [vt::place::entry {resarray 0.35 0.51 2:2}] l] \
        [dict get [vt::place::entry {resarray 0.35 1 2:2:2:2:2:2}] ports]
} -result {0.51 {RA_P RA_N RB_P RB_N RC_P RC_N RE_P RE_N RF_P RF_N RG_P RG_N B}}

test res-3.3 {L of 100 um, 64 segments a resistor and 128 in all are accepted} -body {
    list [dict get [vt::place::entry {resarray 0.35 100 2:2}] l] \
        [dict get [vt::place::entry {resarray 0.35 1 64:64}] counts] \
        [dict get [vt::place::entry {resarray 0.35 1 64:2}] counts] \
        [dict get [vt::place::entry {resarray 0.35 1 2:64:62}] counts]
} -result {100.0 {64 64} {64 2} {2 64 62}}

test res-3.4 {sizes and counts with leading zeros are read as decimal} -body {
    set placement [vt::place::entry {resarray 01.41 010 010:02}]
    list [dict get $placement name] [dict get $placement counts]
} -result {vt_resarray_w1p41_l10_u10x2 {10 2}}

# Refused sizes, each with the parameter its error must name and a word of its rule
set refusals {
    {resarray 0.35 4 3:4} counts even
    {resarray 0.35 4 2:3} counts even
    {resarray 0.35 4 2:4:1} counts even
    {resarray 0.35 4 2} counts {2 or more}
    {resarray 0.35 4 4} counts {2 or more}
    {resarray 0.35 4 2:2:2:2:2:2:2} counts {at most 6}
    {resarray 0.35 4 0:2} counts {1 or more segments}
    {resarray 0.35 4 2:0} counts {1 or more segments}
    {resarray 0.35 4 -2:2} counts {whole decimal number}
    {resarray 0.35 4 +2:2} counts {whole decimal number}
    {resarray 0.35 4 0x2:2} counts {whole decimal number}
    {resarray 0.35 4 2:1e1} counts {whole decimal number}
    {resarray 0.35 4 2.0:2} counts {whole decimal number}
    {resarray 0.35 4 2:x} counts {whole decimal number}
    {resarray 0.35 4 2:} counts {whole decimal number}
    {resarray 0.35 4 :2} counts {whole decimal number}
    {resarray 0.35 4 2::2} counts {whole decimal number}
    {resarray 0.35 4 {2: 2}} counts {whole decimal number}
    {resarray 0.35 4 {}} counts {2 or more}
    {resarray 0.35 4 66:2} counts {at most 64 segments, got 66 in 66:2}
    {resarray 0.35 4 2:66} counts {at most 64 segments, got 66 in 2:66}
    {resarray 0.35 4 64:64:2} counts {at most 128 segments in all, got 130 in 64:64:2}
    {resarray 0.35 4 2:64:64} counts {at most 128 segments in all, got 130 in 2:64:64}
    {resarray 0.35 4 2:400000} counts {at most 64 segments, got 400000}
    {resarray 0.35 0.505 2:2} l minimum
    {resarray 0.35 0.5 2:2} l minimum
    {resarray 0.35 0 2:2} l minimum
    {resarray 0.35 -4 2:2} l {plain decimal}
    {resarray 0.35 +4 2:2} l {plain decimal}
    {resarray 0.35 0x10 2:2} l {plain decimal}
    {resarray 0.35 1e1 2:2} l {plain decimal}
    {resarray 0.35 { 4} 2:2} l {plain decimal}
    {resarray 0.35 100.005 2:2} l {over the maximum of 100 um}
    {resarray 0.35 999999 2:2} l {over the maximum of 100 um}
    {resarray 0.35 4x 2:2} l number
    {resarray 0.35 {} 2:2} l number
    {resarray 0.35 4.0001 2:2} l grid
    {resarray 0.345 4 2:2} w widths
    {resarray 0.355 4 2:2} w widths
    {resarray 0.685 4 2:2} w widths
    {resarray 0.695 4 2:2} w widths
    {resarray 5.735 4 2:2} w widths
    {resarray 1 4 2:2} w widths
    {resarray 0.36 4 2:2} w widths
    {resarray abc 4 2:2} w number
    {resarray 0x1 4 2:2} w {plain decimal}
    {resarray 3.5e-1 4 2:2} w {plain decimal}
    {resarray +0.35 4 2:2} w {plain decimal}
    {resarray 0.3501 4 2:2} w grid
    {resarray 0.35 4} resarray {w l counts}
    {resarray 0.35 4 2:2 2} resarray {w l counts}
}

set number 0
foreach {spec param rule} $refusals {
    test res-4.[incr number] "[list $spec] is refused naming $param" -body [list \
        vt::place::entry $spec
    ] -returnCodes error -match glob -result "$param: *$rule*"
}

test res-4.[incr number] {an array for the kit nokit is refused} -body {
    vt::place::entry {resarray 0.35 4 2:2} nokit
} -returnCodes error -match glob -result {kit: *nokit*}

# Refusals from the command line write nothing
proc vt::test::res_refusal {run param} {
    set line [regexp "^error: $param: \[^\n\]*\n\$" [dict get $run stderr]]
    return [list [dict get $run status] [dict get $run stdout] $line]
}

set number 0
foreach {spec param rule} $refusals {
    test res-5.[incr number] "netlist [list $spec] is refused with one line and no file" -setup {
        set out [vt::test::scratch res]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list {*}[vt::test::res_refusal $run $param] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result {1 {} 1 {}}
}

test res-5.[incr number] {netlist for the kit nokit is refused with no file} -setup {
    set out [vt::test::scratch res]
} -body {
    set run [vt::test::generate --kit nokit netlist $out resarray 0.35 4 2:2]
    list {*}[vt::test::res_refusal $run kit] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 {} 1 {}}

test res-5.[incr number] {an accepted array writes its netlist and prints its path} -setup {
    set out [vt::test::scratch res]
} -body {
    set run [vt::test::generate netlist $out resarray 0.35 0.51 2:2]
    set path [file join $out vt_resarray_w0p35_l0p51_u2x2.spice]
    list [dict get $run status] [expr {[dict get $run stdout] eq "$path\n"}] \
        [dict get $run stderr] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {0 1 {} vt_resarray_w0p35_l0p51_u2x2.spice}

# Magic refusals
set number 0
foreach {spec param kit} {
    {resarray 0.35 4 3:4} counts sky130A
    {resarray 0.35 4 2:3} counts sky130A
    {resarray 0.35 4 2} counts sky130A
    {resarray 0.35 0.505 2:2} l sky130A
    {resarray 0.5 4 2:2} w sky130A
    {resarray 0.35 4 2:x} counts sky130A
    {resarray 0.35 4 2:2} kit nokit
} {
    test res-6.[incr number] "Magic refuses [list $spec] for $kit and writes nothing" -setup {
        set out [vt::test::scratch magic]
    } -body {
        lassign [vt::test::magic $spec $out $kit] status output
        list [expr {$status != 0}] [regexp -line "^error: $param: " $output] \
            [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 {}}
}

# Magic builds
set number 0
foreach {spec expected} $sizes {
    set name [dict get $expected name]
    set segment [dict get $expected segment]

    test res-7.[incr number] "Magic builds $name with its segment leaf" -setup {
        set out [vt::test::scratch magic]
    } -body {
        lassign [vt::test::magic $spec $out sky130A] status output
        list $status [file isfile [file join $out gds $name.gds]] \
            [file isfile [file join $out mag $segment.mag]]
    } -cleanup {
        file delete -force $out
    } -result {0 1 1}
}

cleanupTests
