# Op-amp offset bench on behavioural op-amps

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $vt::test::root tests bench_support.tcl]
namespace import ::tcltest::*
puts "opamp_offset.test: benches/opamp/offset.sp on behavioural op-amps"

set cases [file join $vt::test::root tests cases offset]

namespace eval vt::offset {
    variable figures {vos_mv within_6mv loop_dc}
    variable runs [dict create]
}

# Run the offset bench on a committed case once, and keep the result
proc vt::offset::case {name} {
    variable runs
    if {![dict exists $runs $name]} {
        set path [file join $::cases $name.spice]
        if {![file isfile $path]} {
            error "case: no $path"
        }
        puts "opamp_offset.test: running offset on $name"
        dict set runs $name [vt::bench::run offset [vt::test::slurp $path]]
    }
    return [dict get $runs $name]
}

proc vt::offset::outcome {name} {
    variable figures
    return [vt::bench::outcome [case $name] "opamp offset" $figures]
}

# Loop gain of a case's op-amp, a0 / 3 less the divider of ro into RL and R1 + R2
proc vt::offset::loop {a0 ro} {
    set load [expr {1.0 / (1.0 / 5e3 + 1.0 / 30e3)}]
    return [expr {$a0 / 3.0 * $load / ($load + $ro)}]
}

# Offsets read back, with the sign of a source that raises INP
foreach {name vos within} {
    offset_a 0.0 1
    vos_6p0 6.0 1 vos_6p01 6.01 0
    vos_minus6p0 -6.0 1 vos_minus6p01 -6.01 0
} {
    test opamp_offset-1.$name "offset on $name prints vos_mv of $vos and within_6mv of $within" -body {
        set result [vt::offset::case $name]
        set value [vt::bench::figure $result vos_mv]
        puts "opamp_offset.test: $name vos_mv $value"
        list [expr {abs($value - $vos) <= 1e-6}] [expr {round([vt::bench::figure $result within_6mv])}]
    } -result [list 1 $within]
}

test opamp_offset-1.loaded {an op-amp behind 500 Ohm still reads its 2 mV, and its loop gain is 895.5} -body {
    set result [vt::offset::case loaded]
    set loop [vt::bench::figure $result loop_dc]
    puts "opamp_offset.test: loaded loop_dc $loop (closed form [vt::offset::loop 3000 500])"
    list [expr {abs([vt::bench::figure $result vos_mv] - 2.0) <= 1e-6}] \
        [vt::bench::near $loop [vt::offset::loop 3000 500] 1e-5]
} -result {1 1}

test opamp_offset-1.unloaded {the loop gain of offset A is a0 / 3 within 1e-5} -body {
    vt::bench::near [vt::bench::figure [vt::offset::case offset_a] loop_dc] 1000.0 1e-5
} -result 1

# Each refusal, just inside and just past its limit
foreach {name loop message} {
    loop_99 99.0 {}
    loop_10p1 10.1 {}
    loop_9p9 9.9 {DC loop gain under 10}
    swapped_101 101 {the step gain is not under 1 + R2/R1}
    swapped_0p5 0.5 {the output does not follow a step at the pins}
} {
    set about [expr {$message eq "" ? "prints a loop_dc of $loop" : "refuses: $message"}]
    test opamp_offset-2.$name "offset on $name $about" -body {
        set found [vt::offset::outcome $name]
        if {$message eq ""} {
            lappend found [vt::bench::near [vt::bench::figure [vt::offset::case $name] loop_dc] $loop 1e-5]
        }
        set found
    } -result [expr {$message eq "" ? [list 1 $vt::offset::figures {} 1] : [list 0 {} $message]}]
}

# Broken, garbled or missing op-amps fail and print no figure
foreach {name message} {
    no_op {no operating point}
    other_name {}
    cut_short {}
} {
    test opamp_offset-3.$name "offset on $name fails without figures" -body {
        vt::offset::outcome $name
    } -result [list 0 {} $message]
}

test opamp_offset-3.empty {offset on an empty netlist fails without figures} -body {
    lrange [vt::bench::outcome [vt::bench::run offset ""] "opamp offset" $vt::offset::figures] 0 1
} -result {0 {}}

test opamp_offset-3.missing {a case file that is missing is an error of the test, not a run} -body {
    vt::offset::case no_such_case
} -returnCodes error -match glob -result {case: no *no_such_case.spice}

cleanupTests
