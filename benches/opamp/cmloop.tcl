# Op-amp common-mode loop bench

namespace eval vt::cmloop {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # loop number and the net at which it is broken
    variable loops {1 CMFB1 2 SENSE}

    # figures of loop N, with N in place of the #
    variable figures {gain#_db pm#_deg pm#_freq_mhz pm#_crossings}
}
source [file join $vt::cmloop::root tools loopbreak.tcl]

# Fill in a deck template
proc vt::cmloop::deck {template header netlist loop} {
    variable root
    set channel [open $template r]
    set text [::read $channel]
    close $channel
    return [string map [list {$HEADER} $header {$NETLIST} $netlist {$ROOT} $root {$LOOP} $loop] $text]
}

# Run ngspice in batch mode on one deck in its folder, with one thread
#
# The result is the exit status and the output, standard error included.
proc vt::cmloop::simulate {deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set status 0
    try {
        if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} cmloop $folder $deck \
                < /dev/null > $log 2>@1} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "ngspice did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        unset ::env(OMP_NUM_THREADS)
        array set ::env $saved
    }
    set channel [open $log r]
    set output [::read $channel]
    close $channel
    return [list $status $output]
}

# The figures of a list that ngspice printed, and its Error lines
#
# A figure is a line "name = number" with a finite number. A line that
# starts with a figure's name in any other form, or a figure printed twice,
# is an error.
proc vt::cmloop::printed {output names} {
    set values [dict create]
    set errors {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} {
            lappend errors $line
            continue
        }
        set name [lindex [regexp -inline {^\w+} $line] 0]
        if {$name ni $names} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(\S+)$} $line -> value]
                || ![string is double -strict $value]
                || [string match -nocase *n* $value]} {
            error "garbled figure line '$line'"
        }
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        dict set values $name $value
    }
    return [list $values $errors]
}

# The figures of a run that must pass
#
# A non-zero status or an Error line fails the run, and so does a figure
# of the list that is missing.
proc vt::cmloop::figures {status output names} {
    lassign [printed $output $names] values errors
    if {$status != 0 || [llength $errors]} {
        set reason [expr {[llength $errors] ? [lindex $errors 0] : "no Error line"}]
        error "ngspice ended with status $status: $reason"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
    }
    return $values
}

# Break one loop, write its deck and simulate it
#
# The result is the exit status and output of ngspice.
proc vt::cmloop::run_loop {netlist header folder loop net} {
    variable root
    set broken [file join $folder opamp_loop$loop.spice]
    set cut [vt::loopbreak::run $netlist opamp $net $broken]
    puts "cmloop: loop $loop broken at $net, [llength [dict get $cut moved]] gate(s) moved,\
        [llength [dict get $cut kept]] device(s) on the net kept whole"

    set deck [file join $folder cmloop$loop.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck [file join $root benches opamp cmloop.sp] $header $broken $loop]
    close $channel
    return [simulate $deck]
}

# Measure every loop, returning the figures and the failures
proc vt::cmloop::measure {netlist header folder} {
    variable loops
    variable figures
    set values [dict create]
    set failures {}
    foreach {loop net} $loops {
        set names [string map [list # $loop] $figures]
        if {[catch {run_loop $netlist $header $folder $loop $net} run]} {
            lappend failures "loop $loop at $net: $run"
            continue
        }
        if {[catch {figures {*}$run $names} result]} {
            lappend failures "loop $loop at $net: $result (see [file join $folder cmloop$loop.log])"
            continue
        }
        set summary {}
        dict for {name value} $result {
            lappend summary "$name $value"
        }
        puts "cmloop: loop $loop at $net measured, [join $summary {, }]"
        set values [dict merge $values $result]
    }
    return [list $values $failures]
}

# Read the run's files from signoff's variables
proc vt::cmloop::inputs {} {
    set paths {}
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        lappend paths [file normalize $::env($name)]
    }
    lassign $paths netlist header folder
    foreach path [list $netlist $header] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    return $paths
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vt::cmloop::measure {*}[vt::cmloop::inputs]} result]} {
        puts "error: cmloop: $result"
        exit 1
    }
    lassign $result values failures
    if {[llength $failures]} {
        foreach failure $failures {
            puts "error: cmloop: $failure"
        }
        exit 1
    }
    dict for {name value} $values {
        puts "$name = $value"
    }
}
