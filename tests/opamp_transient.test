# Op-amp step, common-mode step and start-up benches against closed forms

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
puts "opamp_transient.test: op-amp step, cmstep and startup benches on behavioural op-amps"

namespace eval vt::transient {
    variable benches [file join $vt::test::root benches opamp]
    variable cases [file join $vt::test::root tests cases opamp]
    variable runs [dict create]
}

# Run a bench on a behavioural case at 3.3 V and 27 C, the way signoff does
#
# The cases hold no kit device, so the deck gets no models. $ROOT is
# replaced as text by the project root.
proc vt::transient::run {deck name} {
    variable benches
    variable cases
    variable runs
    if {[dict exists $runs $deck $name]} {
        return [dict get $runs $deck $name]
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set path [file join $cases $name.spice]
    if {![file isfile $path]} {
        error "case: no $path"
    }
    puts "opamp_transient.test: running $deck on $name"
    set root $vt::test::root
    set text [vt::test::slurp [file join $benches $deck.sp]]
    regsub -all {\$ROOT\M|\$\{ROOT\}} $text [string map {\\ \\\\ & \\&} $root] text
    set folder [vt::test::scratch transient]
    try {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join {{set num_threads=1} {set ng_nomodcheck} {set norefvalue}
            {set numdgt=10} {set ngbehavior=hsa}} \n]
        close $channel
        file copy $path [file join $folder cells.spice]
        set channel [open [file join $folder run.sp] w]
        puts $channel "* $deck bench on $name at 3.3 V, 27 C"
        puts $channel ".param vdd=3.3"
        puts $channel ".temp 27"
        puts $channel ".include cells.spice"
        puts $channel [join [lrange [split $text \n] 1 end] \n]
        close $channel
        set result [vt::test::with_env {OMP_NUM_THREADS 1} {
            vt::test::run sh -c "cd '$folder' && exec ngspice -b run.sp"
        }]
    } finally {
        file delete -force $folder
    }
    set values [dict create]
    set errors {}
    set notes {}
    foreach line [split "[dict get $result stdout]\n[dict get $result stderr]" \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict lappend values $key $value
        }
        if {[regexp -nocase {error} $line]} {
            lappend errors $line
        }
        if {[string match "settle: *" $line]} {
            lappend notes $line
        }
    }
    set rows [lindex [regexp -all -inline {No\. of Data Rows : (\d+)} [dict get $result stdout]] end]
    dict set result values $values
    dict set result errors $errors
    dict set result notes $notes
    dict set result rows [expr {$rows eq "" ? 0 : $rows}]
    dict set runs $deck $name $result
    return $result
}

# One figure of a passing run, printed exactly once
proc vt::transient::figure {result name} {
    if {[dict get $result status] != 0 || [llength [dict get $result errors]]} {
        error "run failed with status [dict get $result status]: [join [dict get $result errors] {; }]"
    }
    set printed [expr {[dict exists $result values $name] ? [dict get $result values $name] : {}}]
    if {[llength $printed] != 1} {
        error "run printed $name [llength $printed] times: $printed"
    }
    return [lindex $printed 0]
}

# Whether each figure lies within a tolerance of its closed form
proc vt::transient::near {deck name expected tolerance} {
    set result [run $deck $name]
    set within {}
    foreach {key value} $expected {
        lappend within [expr {abs([figure $result $key] - $value) <= $tolerance}]
    }
    return $within
}

# Steps of a one-pole case
#
# The differential loop is a0 / (1 + s a0 / wt) with a0 = 1e6 and
# wt = 2e8 rad/s, and R2 = R1 halves it, so the output settles with a time
# constant of 2 / wt = 10 ns and reaches 1 % in 10 ns ln(100), half the
# 0.1 ns edge later. The output common mode answers the input common mode
# with kc = 0.4 after a lag of 8 ns. A 0.1 V common-mode step moves the
# op-amp inputs by 0.05 V plus half the output's move x, so 8 ns dx/dt =
# 0.4 (0.05 + x / 2) - x, which settles at 25 mV with a time constant of
# 10 ns and is within 1 mV of it after 10 ns ln(25).
test opamp_transient-1.1 {a differential step settles in 10 ns ln(100) plus half the edge} -body {
    vt::transient::near step transient_a [list settle_ns [expr {10 * log(100) + 0.05}]] 0.01
} -result {1}

test opamp_transient-1.2 {a common-mode step settles in 10 ns ln(25) and peaks at 25 mV} -body {
    vt::transient::near cmstep transient_a [list settle_ns [expr {10 * log(25) + 0.05}] cm_peak_mv 25] 0.01
} -result {1 1}

test opamp_transient-1.3 {both step benches hold exactly 4001 points} -body {
    list [dict get [vt::transient::run step transient_a] rows] \
        [dict get [vt::transient::run cmstep transient_a] rows]
} -result {4001 4001}

# Start-up of supply-scaled outputs
#
# Each output is 1.2 V times VDD over its final value and each first-stage
# output 0.9 V times the same, so during the 1 us ramp the outputs are
# within 10 mV at 1 - 1/120 us and the first-stage outputs at 1 - 1/90 us.
# With a lag of 1 us on the first stage, the first-stage outputs are within
# 10 mV at ln(90 (e - 1)) us, so the worst net is a different one.
test opamp_transient-2.1 {the outputs are the slowest nets and set settle_us} -body {
    vt::transient::near startup startup_a [list settle_outp_us [expr {1 - 1 / 120.0}] \
        settle_outn_us [expr {1 - 1 / 120.0}] settle_x1_us [expr {1 - 1 / 90.0}] \
        settle_x2_us [expr {1 - 1 / 90.0}] settle_us [expr {1 - 1 / 120.0}]] 1e-5
} -result {1 1 1 1 1}

test opamp_transient-2.2 {a lagging first stage is the slowest and sets settle_us} -body {
    set lagging [expr {log(90 * (exp(1) - 1))}]
    vt::transient::near startup slow_first_stage [list settle_outp_us [expr {1 - 1 / 120.0}] \
        settle_x1_us $lagging settle_x2_us $lagging settle_us $lagging] 1e-4
} -result {1 1 1 1}

test opamp_transient-2.3 {a first-stage output that ends 50 mV from the operating point reads as the whole 12 us} -body {
    set result [vt::transient::run startup other_state]
    list [vt::transient::figure $result settle_x2_us] [vt::transient::figure $result settle_us] \
        [dict get $result notes]
} -result {12 12 {{settle: wave_x2 is outside the band at the end of the run}}}

test opamp_transient-2.4 {the start-up bench holds exactly 2401 points} -body {
    dict get [vt::transient::run startup startup_a] rows
} -result 2401

test opamp_transient-2.5 {a cell without first-stage nets X1 and X2 is refused without figures} -body {
    set result [vt::transient::run startup unnamed_first_stage]
    list [dict get $result status] [dict exists $result values settle_us] \
        [lsearch -inline [dict get $result errors] {Error: settle: *}]
} -result {1 0 {Error: settle: plot tran1 has no vector wave_x1 as long as its time scale}}

test opamp_transient-2.6 {a case file that is missing is an error of the test, not a run} -body {
    vt::transient::run startup no_such_case
} -returnCodes error -match glob -result {case: no */no_such_case.spice}

cleanupTests
