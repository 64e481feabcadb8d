# Op-amp crossings report

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
source [file join $vt::test::root tools crossings.tcl]
puts "crossings.test: tools/crossings.tcl on values files of signoff sim"

set cases [file join $vt::test::root tests cases crossings]
set limits [file join $vt::test::root signoff opamp.limits.toml]
set rows [vt::crossings::rows $limits]
set corners [vt::crossings::corners [list $limits [file join $vt::test::root signoff crossings.toml]]]

# A run of the ac and cmloop benches, or of the offset bench, that reads a case
proc cx_loops {name corner vdd {temps 27}} {
    dict create name $name benches {ac cmloop} corner $corner vdd $vdd temps $temps \
        values [file join $::cases $name.csv] log $name.log
}

proc cx_offset {name corner vdd temp} {
    dict create name $name benches offset corner $corner vdd $vdd temps [list $temp] \
        values [file join $::cases $name.csv] log $name.log
}

# Gather and judge some runs
proc cx_judge {runs} {
    vt::crossings::tabulate $runs [vt::crossings::gather $runs $::rows] $::rows
}

# The status of every cell of a bench's table, line by line
proc cx_statuses {result bench} {
    lmap line [dict get $result tables $bench lines] {
        lmap cell [lindex $line 1] {lindex $cell 1}
    }
}

# The misses of a result as {row corner} pairs
proc cx_misses {result} {
    lmap miss [dict get $result misses] {list [lindex $miss 1] [lindex $miss 2 0]}
}

# The worst of each row of a bench as {row corner value}
proc cx_worst {result bench} {
    set found {}
    dict for {name pair} [dict get $result tables $bench worst] {
        lappend found [list $name [lindex $pair 0 0] [lindex $pair 1]]
    }
    return $found
}

# The error of gathering one case, or "no error"
proc cx_error {run} {
    if {[catch {vt::crossings::gather [list $run] $::rows} message]} {
        return $message
    }
    return "no error"
}

test crossings-1.1 {the locked limits give the bound of every row of the tables} -body {
    vt::crossings::columns $rows
    lmap name {dc_gain bandwidth phase_margin phase_margin_tt cm1_phase_margin cm2_phase_margin
            output_cm_error supply_current offset_sigma offset_yield} {
        set row [dict get $rows $name]
        list $name [dict get $row min] [dict get $row max] [dict get $row samples]
    }
} -result {{dc_gain 60 {} 0} {bandwidth 5 {} 0} {phase_margin 50 {} 0} {phase_margin_tt 60 {} 0}\
    {cm1_phase_margin 45 {} 0} {cm2_phase_margin 45 {} 0} {output_cm_error {} 50 0}\
    {supply_current {} 2.5 0} {offset_sigma {} 2 40} {offset_yield 0.95 {} 40}}

test crossings-1.2 {signoff/crossings.toml adds the skewed and the passive corners} -body {
    lmap name {tt ss ff sf fs ss_low ff_high} {
        list $name {*}[dict values [dict get $corners $name]]
    }
} -result {{tt tt typ typ} {ss ss high high} {ff ff low low} {sf sf typ typ} {fs fs typ typ}\
    {ss_low ss low low} {ff_high ff high high}}

test crossings-1.3 {the plan runs every crossing with signoff sim and two jobs} -body {
    set loops {}
    set offsets {}
    set pinned 1
    foreach run [vt::crossings::plan] {
        set command [vt::crossings::command $run]
        if {[lrange $command 0 1] ne {signoff sim} || [lrange $command end-1 end] ne {-j 2}} {
            set pinned 0
        }
        if {[dict get $run benches] eq {ac cmloop}} {
            lappend loops "[dict get $run corner] [dict get $run vdd] [dict get $run temps]"
        } else {
            lappend offsets "[dict get $run corner] [dict get $run vdd] [dict get $run temps]"
        }
    }
    list $pinned [lsort $loops] [lsort $offsets]
} -result {1 {{ff 3.0 0 27 100} {ff_high 3.0 0 27 100} {ff_high 3.6 0 27 100} {fs 3.0 0 27 100}\
    {fs 3.6 0 27 100} {sf 3.0 0 27 100} {sf 3.6 0 27 100} {ss 3.6 0 27 100} {ss_low 3.0 0 27 100}\
    {ss_low 3.6 0 27 100} {tt 3.0 0 27 100} {tt 3.6 0 27 100}} {{ff 3.6 0} {ff_high 3.6 0} {fs 3.0 27}\
    {sf 3.0 27} {ss 3.0 100} {ss_low 3.0 100} {tt 3.6 27}}}

test crossings-2.1 {a figure exactly at each limit is met} -body {
    set result [cx_judge [list [cx_loops loops_at_limit tt 3.0] [cx_offset offset_at_limit tt 3.6 27]]]
    list [cx_statuses $result ac] [cx_statuses $result cmloop] [cx_statuses $result offset] \
        [dict get $result misses] [dict get $result problems]
} -result {{{met met met met met met}} {{met met}} {{met met}} {} {}}

test crossings-2.2 {a figure just past each limit is a miss} -body {
    set result [cx_judge [list [cx_loops loops_past tt 3.0] [cx_offset offset_past tt 3.6 27]]]
    list [cx_statuses $result ac] [cx_statuses $result cmloop] [cx_statuses $result offset] \
        [cx_misses $result]
} -result {{{miss miss miss miss miss miss}} {{miss miss}} {{miss miss}} {{dc_gain tt} {bandwidth tt}\
    {phase_margin tt} {phase_margin_tt tt} {output_cm_error tt} {supply_current tt}\
    {cm1_phase_margin tt} {cm2_phase_margin tt} {offset_sigma tt} {offset_yield tt}}}

test crossings-2.3 {phase_margin_tt is judged at tt alone} -body {
    set result [cx_judge [list [cx_loops loops_sf sf 3.6]]]
    list [cx_statuses $result ac] [cx_misses $result] [dict get $result problems]
} -result {{{met met met skip met met}} {} {}}

foreach {label order} {tt_first {tt sf} sf_first {sf tt}} {
    test crossings-3.$label "the worst and the misses of two crossings, $order in order" -body {
        set runs [lmap corner $order {
            cx_loops loops_$corner $corner [dict get {tt 3.0 sf 3.6} $corner]
        }]
        set result [cx_judge $runs]
        list [cx_worst $result ac] [cx_worst $result cmloop] [cx_misses $result]
    } -result {{{dc_gain tt 59.999} {bandwidth sf 6} {phase_margin sf 58} {phase_margin_tt tt 61}\
        {output_cm_error sf 30} {supply_current tt 1.2}} {{cm1_phase_margin sf 60}\
        {cm2_phase_margin tt 80}} {{dc_gain tt}}}
}

foreach {label pairs expected} {
    least_first {{a 50.5} {b 50.7}} {{min 50} a {max 50} b}
    least_last {{b 50.7} {a 50.5}} {{min 50} a {max 50} b}
} {
    test crossings-3.$label "worst takes the least under a min and the greatest under a max" -body {
        set found {}
        foreach bound {min max} {
            set row [dict create min "" max "" unit deg]
            dict set row $bound 50
            lappend found [list $bound 50] [lindex [vt::crossings::worst $pairs $row] 0]
        }
        set found
    } -result $expected
}

test crossings-4.1 {a figure that is missing is a problem, and the rest stand} -body {
    set result [cx_judge [list [cx_loops loops_missing tt 3.0]]]
    list [cx_statuses $result ac] [dict get $result problems]
} -result {{{miss none met met met met}} {{bandwidth at tt, 3.0 V, 27 C: no figure (see loops_missing.log)}}}

test crossings-4.2 {a run that left no values file gives a problem for each figure} -body {
    set run [cx_loops no_such_run tt 3.0 {0 100}]
    set result [cx_judge [list $run]]
    list [llength [dict get $result problems]] [lsort -unique [concat {*}[cx_statuses $result ac]]] \
        [lindex [dict get $result problems] 0]
} -result {16 none {dc_gain at tt, 3.0 V, 0 C: no figure (see no_such_run.log)}}

foreach {name pattern} {
    garbled_nan {garbled: *line 2: 'nan' is not a finite number}
    garbled_text {garbled: *line 2: 'sixty' is not a finite number}
    garbled_header {garbled: *the header is not row,where,value,unit,netlist}
    garbled_cut {garbled: *line 9: 'supply_current,tt temp=27 vdd=3.0' is not five fields}
    garbled_where {garbled: *line 2: the point 'tt at 27 C' does not name its corner, temp and vdd}
    garbled_unit {garbled: *line 3: unit 'kHz', and row bandwidth is in 'MHz'}
    garbled_schematic {garbled: *line 2: the figure is of the schematic netlist, not the extracted one}
    garbled_twice {garbled: *line 3: row dc_gain is given twice at 'tt temp=27 vdd=3.0'}
    garbled_row {garbled: *line 2: no row dc_gain_db in the limits}
    garbled_outside {garbled: *a figure at tt 3.6 V 27 C, outside run garbled_outside}
} {
    test crossings-5.$name "a garbled values file ($name) is an error" -body {
        cx_error [cx_loops $name tt 3.0]
    } -match glob -result $pattern
}

foreach {name pattern} {
    garbled_quote {garbled: *line 3: * is not five fields}
    offset_39_samples {garbled: *line 2: 39 samples, and row offset_sigma takes 40}
} {
    test crossings-5.$name "a garbled offset values file ($name) is an error" -body {
        cx_error [cx_offset $name tt 3.6 27]
    } -match glob -result $pattern
}

foreach {name pattern} {
    limits_garbled {garbled: *limits_garbled.toml line 7: 'min 60'}
    limits_no_bound {garbled: row dc_gain has neither min nor max}
    limits_no_row {missing: the limits have no row bandwidth}
} {
    test crossings-5.$name "a limits file ($name) that cannot serve the tables is an error" -body {
        vt::crossings::columns [vt::crossings::rows [file join $cases $name.toml]]
    } -returnCodes error -match glob -result $pattern
}

test crossings-5.no_limits {a missing limits file is an error} -body {
    vt::crossings::rows [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {missing: no file *no_such_limits.toml}

test crossings-6.1 {the report says it is generated and marks misses, gaps and rows not judged} -body {
    set runs [list [cx_loops loops_missing tt 3.0] [cx_loops loops_sf sf 3.6]]
    set header [dict create run {command {tclsh tools/crossings.tcl run} commit 1234abc} \
        written {command {tclsh tools/crossings.tcl report} commit 1234abc} commands {{taskset -c 4-7 signoff sim}}]
    set text [vt::crossings::markdown [cx_judge $runs] $rows $corners $header]
    set lines [split $text \n]
    list [lindex $lines 0] [string match "This file is generated by tools/crossings.tcl*" [lindex $lines 2]] \
        [lsearch -inline -glob $lines {| dc_gain | tt, 3.0 V, 27 C |*}] \
        [lsearch -inline -glob $lines {| tt | tt | typical | 3.0 | 27 |*}] \
        [lsearch -inline -glob $lines {| sf | sf | typical | 3.6 | 27 |*}] \
        [lsearch -inline -glob $lines {| Runs |*}]
} -result {{# Op-amp at the crossings of the specification's ranges} 1\
    {| dc_gain | tt, 3.0 V, 27 C | 59.999 | min 60 dB |}\
    {| tt | tt | typical | 3.0 | 27 | 59.999 **miss** | **none** | 61 | 61 | 20 | 1.2 |}\
    {| sf | sf | typical | 3.6 | 27 | 70 | 6 | 58 | not judged | 30 | 1.1 |}\
    {| Runs | `tclsh tools/crossings.tcl run` | 1234abc |}}

test crossings-6.2 {the command line refuses an unknown action} -body {
    set result [vt::test::run [info nameofexecutable] [file join $vt::test::root tools crossings.tcl] rerun]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -result {2 {usage: tclsh tools/crossings.tcl run|report}}

cleanupTests
