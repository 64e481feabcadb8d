# Tcl test driver

package require tcltest

namespace eval suite {
    variable folder [file dirname [file normalize [info script]]]
    variable passed 0
    variable failed 0
    variable skipped 0
    variable reported 0
    variable broken {}
}

# Add each file's counts to the totals before cleanupTests resets them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::suite::passed $numTests(Passed)
    incr ::suite::failed $numTests(Failed)
    incr ::suite::skipped $numTests(Skipped)
    set ::suite::reported 1
}

# Keep tcltest's own files out of the working folder
close [file tempfile suite::scratch vinca-tests-]
file delete $suite::scratch
file mkdir $suite::scratch
tcltest::configure -testdir $suite::folder -tmpdir $suite::scratch {*}$argv

# Pick the test files
set suite::files {}
foreach path [lsort [glob -nocomplain -directory $suite::folder *.test]] {
    set name [file tail $path]
    set wanted 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $name]} {
            set wanted 0
        }
    }
    if {$wanted} {
        lappend suite::files $path
    }
}
if {![llength $suite::files]} {
    puts "no test files in $suite::folder"
    lappend suite::broken "(none)"
}

# Source each file, counting a load error as a failure
set suite::start [clock milliseconds]
try {
    foreach suite::path $suite::files {
        set suite::reported 0
        if {[catch {uplevel #0 [list source $suite::path]} suite::message]} {
            puts "[file tail $suite::path]: error while loading: $suite::message"
            lappend suite::broken [file tail $suite::path]
        }

        # Collect the counts of a file that stopped before its cleanupTests
        if {!$suite::reported} {
            set suite::driver [info script $suite::path]
            tcltest::cleanupTests
            info script $suite::driver
        }
    }
} finally {
    file delete -force $suite::scratch
}
incr suite::failed [llength $suite::broken]

# Report totals
if {[llength $suite::broken]} {
    puts "Files that did not load: [join $suite::broken {, }]"
}
puts "Skipped $suite::skipped, time [format %.1f [expr {([clock milliseconds] - $suite::start) / 1000.0}]] s"
puts "$suite::passed passed, $suite::failed failed"
exit [expr {$suite::failed > 0}]
