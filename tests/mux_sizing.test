# Tests of the T-switch sizing script and schematic writer

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

namespace eval vt::mux_sizing {
    variable root $vt::test::root
    variable blocks [file join $root blocks mux]
    variable cases [file join $root tests cases mux]
    variable temps {0 27 100}
    variable labels {n8p16 n10p20 n12p24 n14p28 n16p32 n20p40}
}

# A child interpreter with sizing.tcl loaded and nothing run
proc vt::mux_sizing::child {} {
    variable blocks
    set child [interp create]
    $child eval [list set ::argv0 test]
    $child eval [list source [file join $blocks sizing.tcl]]
    $child eval {proc mux_sizing::say {message} {}}
    return $child
}

# Parse a text in a fresh child and return the status and the result
proc vt::mux_sizing::parse {text} {
    variable labels
    variable temps
    set child [child]
    try {
        set status [catch {$child eval [list mux_sizing::parse $text $labels $temps 21]} result]
    } finally {
        interp delete $child
    }
    return [list $status $result]
}

# The recorded tt output with one line edited by regsub
proc vt::mux_sizing::edited {pattern replacement} {
    variable cases
    set text [vt::test::slurp [file join $cases ron_tt.out]]
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "pattern '$pattern' did not match exactly once"
    }
    return $text
}

# Run one proc of the script in a fresh child
proc vt::mux_sizing::call {args} {
    set child [child]
    try {
        set status [catch {$child eval $args} result]
    } finally {
        interp delete $child
    }
    return [list $status $result]
}

# Reader of the sweep output

test mux_sizing-1.1 {the recorded tt output gives every candidate at every temperature} -body {
    lassign [vt::mux_sizing::parse [vt::test::slurp [file join $vt::mux_sizing::cases ron_tt.out]]] status table
    list $status [dict size $table] [dict get $table {n12p24 0}] [dict get $table {n8p16 100}]
} -result {0 18 {273.63 1.7} {395.636 1.7}}

test mux_sizing-1.2 {a missing ron line fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^ron n12p24 27 .*$} {}]
} -result {1 {no ron line for n12p24 at 27 C}}

test mux_sizing-1.3 {a garbled value fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^ron n12p24 27 268.029} {ron n12p24 27 268.0.29}]
} -result {1 {garbled on-resistance of n12p24 at 27 C '268.0.29'}}

test mux_sizing-1.4 {a nan on-resistance fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^ron n12p24 27 268.029} {ron n12p24 27 nan}]
} -result {1 {garbled on-resistance of n12p24 at 27 C 'nan'}}

test mux_sizing-1.5 {a negative on-resistance fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^ron n12p24 27 268.029} {ron n12p24 27 -268.029}]
} -result {1 {garbled on-resistance of n12p24 at 27 C '-268.029'}}

test mux_sizing-1.6 {a sweep of too few points fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^(ron n12p24 27 \S+ \S+) 21$} {\1 20}]
} -result {1 {sweep of n12p24 at 27 C has '20' points, not 21}}

test mux_sizing-1.7 {a repeated ron line fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^(ron n12p24 27 .*)$} "\\1\n\\1"]
} -result {1 {ron line repeated for n12p24 at 27 C}}

test mux_sizing-1.8 {a truncated ron line fails} -body {
    vt::mux_sizing::parse [vt::mux_sizing::edited {^ron n12p24 27 .*$} {ron n12p24 27 268.029}]
} -result {1 {ron line with 4 words, not 6: ron n12p24 27 268.029}}

test mux_sizing-1.9 {an empty output fails} -body {
    vt::mux_sizing::parse ""
} -result {1 {no ron line for n8p16 at 0 C}}

test mux_sizing-1.10 {an ngspice that prints nothing fails the run} -setup {
    set folder [vt::test::scratch mux-sizing]
} -body {
    set child [vt::mux_sizing::child]
    $child eval [list set mux_sizing::ngspice [file join $vt::mux_sizing::cases silent_ngspice.sh]]
    set status [catch {$child eval [list mux_sizing::run $folder [file join $folder sizes.tcl]]} message]
    interp delete $child
    list $status $message [file exists [file join $folder sizes.tcl]]
} -cleanup {
    file delete -force $folder
} -result {1 {no ron line for n8p16 at 0 C} 0}

test mux_sizing-1.11 {a missing ngspice fails the run} -setup {
    set folder [vt::test::scratch mux-sizing]
} -body {
    set child [vt::mux_sizing::child]
    $child eval [list set mux_sizing::ngspice [file join $folder no-ngspice]]
    set status [catch {$child eval [list mux_sizing::run $folder [file join $folder sizes.tcl]]} message]
    interp delete $child
    list $status [string match "*not found on PATH" $message] [file exists [file join $folder sizes.tcl]]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

# Worst and choice

test mux_sizing-2.1 {the worst is picked with the larger value first} -body {
    vt::mux_sizing::call mux_sizing::worst {{a ss 0} {310 1.7} {a ss 100} {300 1.7}}
} -result {0 {{a ss 0} 310 1.7}}

test mux_sizing-2.2 {the worst is picked with the larger value last} -body {
    vt::mux_sizing::call mux_sizing::worst {{a ss 0} {300 1.7} {a ss 100} {310 1.65}}
} -result {0 {{a ss 100} 310 1.65}}

test mux_sizing-2.3 {an empty table has no worst} -body {
    vt::mux_sizing::call mux_sizing::worst {}
} -result {1 {no on-resistance to pick the worst from}}

test mux_sizing-2.4 {a candidate just past the 500 Ohm limit is passed over} -body {
    vt::mux_sizing::call mux_sizing::choose {
        {small tt 27} {300 1.7} {small ss 0} {500.1 1.7}
        {large tt 27} {200 1.7} {large ss 0} {499.9 1.7}
    } {small large} 500
} -result {0 {large {large ss 0} 499.9 1.7}}

test mux_sizing-2.5 {a candidate just past the target is passed over} -body {
    vt::mux_sizing::call mux_sizing::choose {
        {small ss 0} {400.1 1.7} {small ff 100} {200 1.7}
        {large ss 0} {399.9 1.7} {large ff 100} {150 1.7}
    } {small large} 400
} -result {0 {large {large ss 0} 399.9 1.7}}

test mux_sizing-2.6 {no candidate within the target fails} -body {
    vt::mux_sizing::call mux_sizing::choose {{small ss 0} {501 1.7} {large ss 0} {400.1 1.7}} {small large} 400
} -result {1 {no candidate meets the target of 400 Ohm}}

# Sizes of record

test mux_sizing-3.1 {the committed sizes are what sizing.tcl writes} -setup {
    set folder [vt::test::scratch mux-sizing]
} -body {
    set child [vt::mux_sizing::child]
    $child eval {proc mux_sizing::say {message} {puts $message; flush stdout}}
    $child eval [list mux_sizing::run $folder [file join $folder sizes.tcl]]
    interp delete $child
    expr {[vt::test::slurp [file join $folder sizes.tcl]] eq [vt::test::slurp [file join $vt::mux_sizing::blocks sizes.tcl]]}
} -cleanup {
    file delete -force $folder
} -result 1

test mux_sizing-3.2 {the chosen sizes keep a margin of 20 % to the 500 Ohm row} -body {
    namespace eval ::mux_sizes {}
    source [file join $vt::mux_sizing::blocks sizes.tcl]
    expr {$::mux_sizes::ron_worst_ohm <= 400}
} -result 1

# T-switch schematic

test mux_sizing-4.1 {the committed schematic is what tswitch.tcl writes from sizes.tcl} -setup {
    set folder [vt::test::scratch mux-tswitch]
} -body {
    set status [catch {exec tclsh [file join $vt::mux_sizing::blocks tswitch.tcl] \
        [file join $vt::mux_sizing::blocks sizes.tcl] [file join $folder tswitch.spice]} output]
    list $status [expr {[vt::test::slurp [file join $folder tswitch.spice]] eq \
        [vt::test::slurp [file join $vt::mux_sizing::blocks tswitch.spice]]}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test mux_sizing-4.2 {the T-switch holds the fingers that sizes.tcl gives, and nothing else} -body {
    namespace eval ::mux_sizes {}
    source [file join $vt::mux_sizing::blocks sizes.tcl]
    set counts [dict create]
    set bad {}
    set ports ""
    foreach line [split [vt::test::slurp [file join $vt::mux_sizing::blocks tswitch.spice]] \n] {
        if {[regexp {^\.subckt tswitch (.*)$} $line -> ports] || [regexp {^(\*|\.ends|$)} $line]} {
            continue
        }
        if {[regexp {^X[A-Z]+\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+)_g5v0d10v5 w=(\S+) l=(\S+)$} $line \
                -> drain gate source body kind width length]} {
            dict incr counts [list [lsort [list $drain $source]] $gate $body $kind $width $length]
        } else {
            lappend bad $line
        }
    }
    set expected [dict create]
    foreach {entry nets gate body kind} {
        series_nfet {A M} ON VSS nfet  series_pfet {A M} ONB VDD pfet
        series_nfet {M Y} ON VSS nfet  series_pfet {M Y} ONB VDD pfet
        shunt_nfet {M VSS} ONB VSS nfet
    } {
        lassign [set ::mux_sizes::$entry] width length fingers
        dict set expected [list $nets $gate $body $kind $width $length] $fingers
    }
    list $ports $bad [expr {[lsort -stride 2 -index 0 $counts] eq [lsort -stride 2 -index 0 $expected]}]
} -result {{A Y ON ONB VDD VSS} {} 1}

test mux_sizing-4.3 {an odd finger count fails and writes nothing} -setup {
    set folder [vt::test::scratch mux-tswitch]
} -body {
    set text [vt::test::slurp [file join $vt::mux_sizing::blocks sizes.tcl]]
    regsub -line {^    variable series_pfet .*$} $text "    variable series_pfet {5 0.5 23}" text
    set channel [open [file join $folder sizes.tcl] w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec tclsh [file join $vt::mux_sizing::blocks tswitch.tcl] \
        [file join $folder sizes.tcl] [file join $folder tswitch.spice]} output]
    list $status $output [file exists [file join $folder tswitch.spice]]
} -cleanup {
    file delete -force $folder
} -result {1 {error: tswitch: series_pfet: finger count '23' is not an even count from 2 to 128} 0}

test mux_sizing-4.4 {a sizes file without an entry fails} -setup {
    set folder [vt::test::scratch mux-tswitch]
} -body {
    set text [vt::test::slurp [file join $vt::mux_sizing::blocks sizes.tcl]]
    regsub -line {^    variable shunt_nfet .*$} $text "" text
    set channel [open [file join $folder sizes.tcl] w]
    puts -nonewline $channel $text
    close $channel
    catch {exec tclsh [file join $vt::mux_sizing::blocks tswitch.tcl] \
        [file join $folder sizes.tcl] [file join $folder tswitch.spice]} output
    set output
} -cleanup {
    file delete -force $folder
} -match glob -result {error: tswitch: *sizes.tcl: no entry shunt_nfet}

test mux_sizing-4.5 {a missing sizes file fails} -setup {
    set folder [vt::test::scratch mux-tswitch]
} -body {
    catch {exec tclsh [file join $vt::mux_sizing::blocks tswitch.tcl] \
        [file join $folder sizes.tcl] [file join $folder tswitch.spice]} output
    set output
} -cleanup {
    file delete -force $folder
} -match glob -result {error: tswitch: no sizes file *}

cleanupTests
