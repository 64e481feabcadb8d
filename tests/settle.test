# Settling script on synthetic waves

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
puts "settle.test: benches/lib/settle.spice on synthetic waves"

set cases [file join $vt::test::root tests cases settle]

# Run one case deck with $ROOT replaced by a project root, as signoff does
#
# The start-up file holds the lines that signoff's own holds for the sky130
# kit, less its sourcepath, so that a case reaches the script by $ROOT alone.
proc vt::test::settle {name {root ""}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {$root eq ""} {
        set root $vt::test::root
    }
    set path [file join $::cases $name.sp]
    if {![file isfile $path]} {
        error "case: no $path"
    }
    set deck [slurp $path]
    set folder [scratch settle]
    set here [pwd]
    try {
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [string map [list {${ROOT}} $root {$ROOT} $root] $deck]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $channel
        cd $folder
        set result [with_env {OMP_NUM_THREADS 1} {run ngspice -b run.sp}]
    } finally {
        cd $here
        file delete -force $folder
    }
    set values [dict create]
    set errors {}
    set notes {}
    foreach line [split [dict get $result stdout] \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict lappend values $key $value
        }
        if {[string match Error* $line]} {
            lappend errors $line
        }
        if {[string match "settle: *" $line]} {
            lappend notes $line
        }
    }
    dict set result values $values
    dict set result errors $errors
    dict set result notes $notes
    return $result
}

# The single value printed under a name, or an error naming what was printed
proc vt::test::printed {result key} {
    set values [dict get $result values]
    if {![dict exists $values $key] || [llength [dict get $values $key]] != 1} {
        error "$key: not printed once in\n[dict get $result stdout][dict get $result stderr]"
    }
    return [lindex [dict get $values $key] 0]
}

# Exit status, errors and whether each figure lies within a tolerance of its value
proc vt::test::settles {name expected {tolerance 0.001}} {
    set result [settle $name]
    set within {}
    foreach {key value} $expected {
        lappend within [expr {abs([printed $result $key] - $value) <= $tolerance}]
    }
    return [list [dict get $result status] [dict get $result errors] {*}$within]
}

# Exit status, the names printed as figures and the script's error line of a refused case
proc vt::test::refused {name} {
    set result [settle $name]
    set messages [lsearch -all -inline [dict get $result errors] {Error: settle: *}]
    return [list [dict get $result status] [dict keys [dict get $result values]] \
        [llength $messages] [regsub {^Error: settle: } [lindex $messages 0] {}]]
}

# Waves of known settling time
test settle-1.1 {an RC step of tau 10 ns settles to 1 % in tau ln(100)} -body {
    vt::test::settles rc_step [list settle_ns [expr {10 * log(100) + 0.0005}]] 0.01
} -result {0 {} 1}

test settle-1.2 {a late bump to 9.9 mV from the final value stays inside the band} -body {
    vt::test::settles band_inside {settle_ns 9.9}
} -result {0 {} 1}

test settle-1.3 {a late bump to 10.1 mV from the final value counts as leaving the band} -body {
    vt::test::settles band_outside {settle_ns 49.0099}
} -result {0 {} 1}

test settle-1.4 {a wave that enters the band and rings back out below it settles at its last entry} -body {
    vt::test::settles rings_back {settle_ns 35}
} -result {0 {} 1}

# End of the run
test settle-2.1 {an end that moves by 0.9 mV against a 10 mV band is taken as final} -body {
    vt::test::settles drift_inside {settle_ns 9.909}
} -result {0 {} 1}

test settle-2.2 {an end that moves by 1.1 mV against a 10 mV band is refused} -body {
    vt::test::refused drift_outside
} -result {1 {} 1 {wave moves by 0.0011 over the last 10 % of the run against a limit of 0.001}}

test settle-2.3 {a wave that rings to the end of the run is refused} -body {
    set outcome [vt::test::refused never_settles]
    lset outcome 3 [regsub {by \S+ } [lindex $outcome 3] {by X }]
} -result {1 {} 1 {wave moves by X over the last 10 % of the run against a limit of 0.001}}

# Final values given by the bench, and the worst of several waves in both orders
test settle-3.1 {of two waves named fast first, the slower one is printed as settle_us} -body {
    vt::test::settles finals_slow_last {settle_a_us 0.0297 settle_b_us 0.04975
        settle_us 0.04975 peak_mv 2000} 1e-6
} -result {0 {} 1 1 1 1}

test settle-3.2 {of two waves named slow first, the slower one is printed as settle_us} -body {
    vt::test::settles finals_slow_first {settle_a_us 0.0297 settle_b_us 0.04975
        settle_us 0.04975 peak_mv 2000} 1e-6
} -result {0 {} 1 1 1 1}

test settle-3.3 {each wave's figure follows the order of settle_names} -body {
    set result [vt::test::settle finals_slow_first]
    lsearch -all -inline -regexp [dict keys [dict get $result values]] {^settle_}
} -result {settle_b_us settle_a_us settle_us}

test settle-3.4 {an end 9.9 mV from the given final value is measured as usual} -body {
    set result [vt::test::settle finals_end_inside]
    list [dict get $result status] [dict get $result notes] \
        [expr {abs([vt::test::printed $result settle_ns] - 19.6059) <= 0.001}]
} -result {0 {} 1}

test settle-3.5 {an end 10.1 mV from the given final value reads as the whole run} -body {
    set result [vt::test::settle finals_end_outside]
    list [dict get $result status] [dict get $result errors] [dict get $result notes] \
        [vt::test::printed $result settle_ns]
} -result {0 {} {{settle: wave is outside the band at the end of the run}} 200}

# Greatest excursion of either sign
test settle-4.1 {an excursion of +3 mV then -2 mV prints a peak of 3 mV} -body {
    vt::test::settles peak_up {peak_mv 3 settle_ns 25}
} -result {0 {} 1 1}

test settle-4.2 {an excursion of -3 mV then +2 mV prints a peak of 3 mV} -body {
    vt::test::settles peak_down {peak_mv 3 settle_ns 25}
} -result {0 {} 1 1}

test settle-4.3 {a disturbance that starts between two samples is measured from the sample before it} -body {
    vt::test::settles peak_between {peak_mv 3 settle_ns 24.5}
} -result {0 {} 1 1}

# Inputs that must be refused
foreach {name about message} {
    missing_wave {a wave that the plot does not hold}
        {plot tran1 has no vector wave as long as its time scale}
    short_wave {a wave of 5 points in a run of 2001}
        {plot tran1 has no vector wave as long as its time scale}
    missing_final {a final value that the plot does not hold}
        {no final value final of one point for wave}
    finals_short {one final value for two waves}
        {settle_finals and settle_waves differ in length}
    no_waves {a bench that names no wave}
        {no variable settle_waves in plot tran1}
    no_name {a bench that names no figure}
        {no variable settle_name in plot tran1}
    no_band {a bench that sets no band}
        {settle_band is missing or not above 0}
    from_outside {a step time after the end of the run}
        {settle_from is missing or outside the run of plot tran1}
    op_plot {the one point of an operating point}
        {plot op1 has no time scale of two points or more}
    flat {a wave that never leaves the band after the step}
        {wave never leaves the band after settle_from}
} {
    test settle-5.$name "$about prints no figure and ends ngspice with exit code 1" -body {
        vt::test::refused $name
    } -result [list 1 {} 1 $message]
}

test settle-5.second_use {a second use that names no wave is refused after the first one's figure} -body {
    vt::test::refused second_use
} -result {1 settle_ns 1 {no variable settle_waves in plot tran1}}

test settle-5.unreachable {a script that $ROOT does not reach ends ngspice with an error} -body {
    set nowhere [vt::test::scratch nowhere]
    try {
        set result [vt::test::settle rc_step $nowhere]
    } finally {
        file delete -force $nowhere
    }
    list [dict get $result status] [dict exists $result values settle_ns] \
        [string match "*settle.spice: No such file or directory*" [dict get $result stderr]]
} -result {1 0 1}

test settle-5.no_case {a case file that is missing is an error of the test, not a run} -body {
    vt::test::settle no_such_case
} -returnCodes error -match glob -result {case: no */no_such_case.sp}

cleanupTests
