# Net check of bare guard rings

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
source [file join $root tools ringnet.tcl]
set cases [file join $root tests cases ringnet]
puts "ringnet.test: net check of bare rings"

# Run the check and return its message, or the error prefixed with "error: "
proc ringnet_result {cell path} {
    if {[catch {vt::ringnet::check $cell $path} message]} {
        return "error: $message"
    }
    return $message
}

# Run the check on a committed case
proc ringnet_case {cell name} {
    return [ringnet_result $cell [file join $::cases $name]]
}

# The one line of a committed case that begins with prefix
proc ringnet_line {name prefix} {
    set lines [lsearch -all -inline -glob \
        [split [vt::test::slurp [file join $::cases $name]] \n] "$prefix*"]
    if {[llength $lines] != 1} {
        error "edit: '$prefix' begins [llength $lines] lines of $name, not one"
    }
    return [lindex $lines 0]
}

# Run the check on a committed case with edits, written to a scratch folder
#
# An edit is {line OLD NEW}, which replaces the one line equal to OLD (an
# empty NEW deletes it), or {cut COUNT}, which drops the last COUNT characters.
proc ringnet_variant {cell name edits} {
    set text [vt::test::slurp [file join $::cases $name]]
    foreach edit $edits {
        switch -- [lindex $edit 0] {
            line {
                lassign $edit kind old new
                set lines [split $text \n]
                set at [lsearch -all -exact $lines $old]
                if {[llength $at] != 1} {
                    error "edit: '$old' is on [llength $at] lines of $name, not one"
                }
                set replacement [expr {$new eq "" ? {} : [list $new]}]
                set text [join [lreplace $lines $at $at {*}$replacement] \n]
            }
            cut {
                set text [string range $text 0 end-[lindex $edit 1]]
            }
            default {
                error "edit: unknown edit '[lindex $edit 0]'"
            }
        }
    }
    set folder [vt::test::scratch ringnet]
    try {
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return [ringnet_result $cell $path]
    } finally {
        file delete -force $folder
    }
}

# Run Magic in batch on a script with the given environment
proc ringnet_magic {script environment} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [vt::test::with_env $environment {
        catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output
    }]
    if {$status} {
        puts "magic: [lindex [split [string trim $output] \n] end-1]"
    }
    return $status
}

# Accepted rings, built from the catalogue
test ringnet-1.1 {an extracted n-tap ring passes} -body {
    ringnet_case vt_ring_n_x1_y1 vt_ring_n_x1_y1.ext
} -result {ring n around 1.000 um by 1.000 um: one net B with its port, no device, tap of 2.31240 um2 and 11.280 um}

test ringnet-1.2 {an extracted p-tap ring passes} -body {
    ringnet_case vt_ring_p_x1_y1 vt_ring_p_x1_y1.ext
} -result {ring p around 1.000 um by 1.000 um: one net B with its port, no device, tap of 2.31240 um2 and 11.280 um}

# (10.82 x 6.82 - 10 x 6) um2 and 2 x (10.82 + 6.82 + 10 + 6) um
test ringnet-1.3 {a p-tap ring of 10 um by 6 um passes with the tap of that size} -body {
    ringnet_case vt_ring_p_x10_y6 vt_ring_p_x10_y6.ext
} -result {ring p around 10.000 um by 6.000 um: one net B with its port, no device, tap of 13.79240 um2 and 67.280 um}

# (38.12 x 13.37 - 37.3 x 12.55) um2 and 2 x (38.12 + 13.37 + 37.3 + 12.55) um
test ringnet-1.4 {an n-tap ring with decimal sizes passes with the tap of that size} -body {
    ringnet_case vt_ring_n_x37p3_y12p55 vt_ring_n_x37p3_y12p55.ext
} -result {ring n around 37.300 um by 12.550 um: one net B with its port, no device, tap of 41.54940 um2 and 202.680 um}

# Net faults
test ringnet-2.1 {a second well net fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_two_nets.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 2 net(s) B, a_12_40#}

test ringnet-2.2 {a device in the ring fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_device.ext
} -match glob -result {error: device: line * holds a device*}

test ringnet-2.3 {an unlabelled well net fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_unlabelled.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 1 net(s) w_n148_n148#}

test ringnet-2.4 {a floating piece beside a p-tap ring fails} -body {
    ringnet_case vt_ring_p_x1_y1 p_extra_node.ext
} -match glob -result {error: net: a p-tap ring holds no net but the substrate*}

test ringnet-2.5 {an n-tap ring on the substrate fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_on_substrate.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 0 net(s)*}

test ringnet-2.6 {a p-tap ring without the B label fails} -body {
    ringnet_case vt_ring_p_x1_y1 p_unlabelled.ext
} -result {error: net: a p-tap ring must be the substrate node B, got 'VSUBS'}

test ringnet-2.7 {an n-tap ring named as a p-tap ring fails} -body {
    ringnet_case vt_ring_p_x1_y1 vt_ring_n_x1_y1.ext
} -result {error: net: a p-tap ring must be the substrate node B, got 'VSUBS'}

test ringnet-2.8 {a p-tap ring named as an n-tap ring fails} -body {
    ringnet_case vt_ring_n_x1_y1 vt_ring_p_x1_y1.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 0 net(s)*}

# Port record
test ringnet-2.9 {rings extracted before B was a port fail for the missing port} -body {
    list [ringnet_case vt_ring_n_x1_y1 n_ring.ext] [ringnet_case vt_ring_p_x1_y1 p_ring.ext]
} -result {{error: port: the extraction has no port record of B} {error: port: the extraction has no port record of B}}

foreach kind {n p} {
    test ringnet-2.10.$kind "an $kind-tap ring without its port record fails" -body {
        set name vt_ring_${kind}_x1_y1.ext
        ringnet_variant vt_ring_${kind}_x1_y1 $name [list [list line [ringnet_line $name port] ""]]
    } -result {error: port: the extraction has no port record of B}
}

# Ring size, each name 5 nm larger than the extracted ring in one direction
foreach {cell name} {
    vt_ring_p_x10p005_y6 vt_ring_p_x10_y6.ext
    vt_ring_p_x10_y6p005 vt_ring_p_x10_y6.ext
    vt_ring_n_x37p305_y12p55 vt_ring_n_x37p3_y12p55.ext
    vt_ring_n_x37p3_y12p555 vt_ring_n_x37p3_y12p55.ext
} {
    test ringnet-3.1.$cell "$name checked as $cell fails on its size" -body {
        ringnet_case $cell $name
    } -match glob -result {error: size: the tap of B is * um2 and * um around, but a ring around * has * um2 and * um}
}

test ringnet-3.2 {the size error gives both taps} -body {
    ringnet_case vt_ring_p_x10p005_y6 vt_ring_p_x10_y6.ext
} -result {error: size: the tap of B is 13.79240 um2 and 67.280 um around, but a ring around 10.005 um by 6.000 um has 13.79650 um2 and 67.300 um}

test ringnet-3.3 {a ring 5 nm smaller in width than named fails} -body {
    ringnet_case vt_ring_p_x9p995_y6 vt_ring_p_x10_y6.ext
} -match glob -result {error: size: the tap of B is 13.79240 um2 and 67.280 um around, but a ring around 9.995 um by 6.000 um has 13.78830 um2 and 67.260 um}

# Cell names
foreach cell {
    vt_pair_n_w0p42_l0p5_f4_r1 vt_ring_q_x1_y1 vt_ring_n_x1 vt_ring_n_x1_y1_z2 vt_ring_n_x010_y1
    vt_ring_n_x1p50_y1 vt_ring_n_x1p0025_y1 vt_ring_n_x1.5_y1 {}
} {
    test ringnet-4.1.[expr {$cell eq "" ? "empty" : $cell}] "the name '$cell' is refused" -body {
        ringnet_case $cell vt_ring_n_x1_y1.ext
    } -result "error: name: '$cell' is not a ring name such as vt_ring_p_x10_y6 or vt_ring_n_x37p3_y12p55"
}

# Truncated extraction
test ringnet-5.1 {an extraction cut in the middle of its last line fails} -body {
    list [ringnet_variant vt_ring_p_x10_y6 vt_ring_p_x10_y6.ext {{cut 20}}] \
        [ringnet_variant vt_ring_n_x1_y1 vt_ring_n_x1_y1.ext {{cut 1}}]
} -match glob -result {{error: truncated: the last line of '*' has no newline} {error: truncated: the last line of '*' has no newline}}

test ringnet-5.2 {an extraction cut in the middle of its node record fails} -body {
    set text [vt::test::slurp [file join $cases vt_ring_n_x1_y1.ext]]
    set count [expr {[string length $text] - [string first "node \"B\"" $text] - 40}]
    ringnet_variant vt_ring_n_x1_y1 vt_ring_n_x1_y1.ext [list [list cut $count]]
} -match glob -result {error: truncated: the last line of '*' has no newline}

test ringnet-5.3 {an extraction cut after a whole line fails} -body {
    set p_name vt_ring_p_x10_y6.ext
    set n_name vt_ring_n_x1_y1.ext
    list [ringnet_variant vt_ring_p_x10_y6 $p_name \
            [list [list line [ringnet_line $p_name substrate] ""]]] \
        [ringnet_variant vt_ring_n_x1_y1 $n_name [list \
            [list line [ringnet_line $n_name node] ""] \
            [list line [ringnet_line $n_name substrate] ""]]]
} -match glob -result {{error: truncated: '*' has no substrate record} {error: truncated: '*' has no substrate record}}

foreach keyword {timestamp version tech scale resistclasses} {
    test ringnet-5.4.$keyword "an extraction without its $keyword record fails" -body {
        set name vt_ring_p_x1_y1.ext
        ringnet_variant vt_ring_p_x1_y1 $name [list [list line [ringnet_line $name $keyword] ""]]
    } -match glob -result "error: truncated: '*' has no $keyword record"
}

test ringnet-5.5 {a node record one area and perimeter pair short fails} -body {
    set line [ringnet_line vt_ring_n_x1_y1.ext node]
    ringnet_variant vt_ring_n_x1_y1 vt_ring_n_x1_y1.ext \
        [list [list line $line [string range $line 0 end-4]]]
} -match glob -result {error: truncated: line 8 of '*' holds 46 area and perimeter values, not two for each of the 24 resist classes}

test ringnet-5.6 {a substrate record one value short fails} -body {
    set line [ringnet_line vt_ring_p_x1_y1.ext substrate]
    ringnet_variant vt_ring_p_x1_y1 vt_ring_p_x1_y1.ext \
        [list [list line $line [string range $line 0 end-2]]]
} -match glob -result {error: truncated: line 8 of '*' holds 47 area and perimeter values, *}

# Garbled extraction
test ringnet-6.1 {a substrate record with a pair too many fails} -body {
    set line [ringnet_line vt_ring_p_x1_y1.ext substrate]
    ringnet_variant vt_ring_p_x1_y1 vt_ring_p_x1_y1.ext [list [list line $line "$line 0 0"]]
} -match glob -result {error: garbled: line 8 of '*' holds 50 area and perimeter values, *}

foreach {name old new} {
    letter 551696 551696x
    decimal 551696 13.7924
    negative 13456 -13456
} {
    test ringnet-6.2.$name "a tap area field '$new' fails" -body {
        set line [ringnet_line vt_ring_p_x10_y6.ext substrate]
        ringnet_variant vt_ring_p_x10_y6 vt_ring_p_x10_y6.ext \
            [list [list line $line [string map [list " $old " " $new "] $line]]]
    } -match glob -result "error: garbled: line 8 of '*' has the area or perimeter '$new'"
}

test ringnet-6.3 {an extraction of 23 resist classes fails} -body {
    set name vt_ring_p_x1_y1.ext
    set classes [ringnet_line $name resistclasses]
    set substrate [ringnet_line $name substrate]
    ringnet_variant vt_ring_p_x1_y1 $name [list \
        [list line $classes [string range $classes 0 end-2]] \
        [list line $substrate [string range $substrate 0 end-4]]]
} -result {error: resistclasses: line 6 names 23 resist classes, not the 24 of sky130A, so the tap's class is unknown}

test ringnet-6.4 {a missing file fails} -body {
    ringnet_case vt_ring_n_x1_y1 no_such_ring.ext
} -match glob -result {error: missing: *}

test ringnet-6.5 {an empty file fails} -body {
    ringnet_case vt_ring_n_x1_y1 empty.ext
} -match glob -result {error: empty: *}

test ringnet-6.6 {an unknown record fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_garbled.ext
} -match glob -result {error: garbled: line 9 * unknown 'nod'}

test ringnet-6.7 {an unbalanced quote fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_unbalanced.ext
} -match glob -result {error: garbled: line 4 *}

test ringnet-6.8 {a file without a substrate record fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_no_substrate.ext
} -match glob -result {error: truncated: '*' has no substrate record}

test ringnet-6.9 {an extraction for the made-up kit nokit fails} -body {
    ringnet_case vt_ring_n_x1_y1 n_nokit.ext
} -result {error: tech: the extraction is for 'nokit', not sky130A}

test ringnet-6.10 {a second substrate record fails} -body {
    set line [ringnet_line vt_ring_p_x1_y1.ext substrate]
    ringnet_variant vt_ring_p_x1_y1 vt_ring_p_x1_y1.ext [list [list line $line "$line\n$line"]]
} -match glob -result {error: garbled: line 9 of '*' is a second substrate record}

# Command line
test ringnet-7.1 {the command line exits non-zero with one error line} -body {
    set run [vt::test::run [info nameofexecutable] [file join $root tools ringnet.tcl] \
        vt_ring_n_x1_y1 [file join $cases n_two_nets.ext]]
    set lines [split [string trim [dict get $run stderr]] \n]
    list [dict get $run status] [dict get $run stdout] [llength $lines] \
        [string match "error: *n_two_nets.ext: net: *" [lindex $lines 0]]
} -result {1 {} 1 1}

test ringnet-7.2 {the command line passes a good ring} -body {
    set run [vt::test::run [info nameofexecutable] [file join $root tools ringnet.tcl] \
        vt_ring_p_x10_y6 [file join $cases vt_ring_p_x10_y6.ext]]
    list [dict get $run status] [dict get $run stderr] [dict get $run stdout]
} -match glob -result {0 {} {*vt_ring_p_x10_y6.ext: ring p around 10.000 um by 6.000 um: *}}

test ringnet-7.3 {the command line refuses the former kind argument} -body {
    set run [vt::test::run [info nameofexecutable] [file join $root tools ringnet.tcl] \
        n [file join $cases vt_ring_n_x1_y1.ext]]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {error: *vt_ring_n_x1_y1.ext: name: 'n' is not a ring name *}}

test ringnet-7.4 {the command line refuses one argument} -body {
    set run [vt::test::run [info nameofexecutable] [file join $root tools ringnet.tcl] \
        [file join $cases vt_ring_n_x1_y1.ext]]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {error: usage: tclsh tools/ringnet.tcl CELL FILE.ext
}}

# Built ring, clean and with the planted missing label
test ringnet-8.1 {a ring built and extracted by Magic passes, and fails without its label} -setup {
    set work [vt::test::scratch ringnet]
    foreach variant {clean fault} {
        file mkdir [file join $work $variant]
        file copy [file join $root tile] [file join $work $variant tile]
    }
    exec patch -s -p1 -d [file join $work fault] \
        < [file join $root tests faults ring_without_label.patch]
} -body {
    set result {}
    foreach variant {clean fault} {
        set folder [file join $work $variant]
        set built [ringnet_magic [file join $folder tile build.tcl] \
            [list VT_SPEC {ring n 1 1} VT_OUT [file join $folder build] PDK sky130A]]
        set extracted [ringnet_magic [file join $root tools flatten.tcl] \
            [list VT_CELL vt_ring_n_x1_y1 VT_MAG [file join $folder build mag] \
                 VT_OUT [file join $folder build ringnet]]]
        set ext [file join $folder build ringnet vt_ring_n_x1_y1.ext]
        lappend result $variant $built $extracted [ringnet_result vt_ring_n_x1_y1 $ext]
    }
    set result
} -cleanup {
    file delete -force $work
} -match glob -result {clean 0 0 {ring n around 1.000 um by 1.000 um: one net B with its port, no device, *} fault 0 0 {error: net: an n-tap ring must be the single net B, got 1 net(s) w_*}}

test ringnet-8.2 {extraction of a cell that was not built fails} -setup {
    set work [vt::test::scratch ringnet]
} -body {
    ringnet_magic [file join $root tools flatten.tcl] \
        [list VT_CELL vt_ring_n_x1_y1 VT_MAG $work VT_OUT $work]
} -cleanup {
    file delete -force $work
} -result 1

cleanupTests
