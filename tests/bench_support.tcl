# Op-amp deck runner for behavioural cases

namespace eval vt::bench {
    variable benches [file join $vt::test::root benches opamp]
}

# Run a deck of benches/opamp on a netlist, at 3.3 V and 27 C
#
# The run folder, header and start-up file follow signoff's for the sky130
# kit, less the kit's models, since the cases hold no kit device. With
# -kit tt, the header includes the kit's tt models, the same files that
# opamp_ac.test includes, for a netlist of kit devices. -init adds lines to
# the start-up file, such as an osdi command. $ROOT is replaced as text by
# the project root, or by -root. With -post, the script is run by tclsh
# from the project root on the run folder after ngspice, as signoff runs a
# bench's post command. The result holds the exit status and streams of
# both, every value printed as "name = number" in a list under its name,
# every line that reports an error, and the row count of each analysis.
proc vt::bench::run {deck netlist args} {
    variable benches
    set options [dict merge [dict create -root $vt::test::root -post "" -kit "" -init {}] $args]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set header [kit [dict get $options -kit]]
    set text [vt::test::slurp [file join $benches $deck.sp]]
    regsub -all {\$ROOT\M|\$\{ROOT\}} $text [string map {\\ \\\\ & \\&} [dict get $options -root]] text
    set lines [lrange [split $text \n] 1 end]
    set folder [vt::test::scratch bench]
    try {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join {{set num_threads=1} {set ng_nomodcheck} {set norefvalue}
            {set numdgt=10} {set ngbehavior=hsa}} \n]
        foreach line [dict get $options -init] {
            puts $channel $line
        }
        close $channel
        set channel [open [file join $folder cells.spice] w]
        puts $channel $netlist
        close $channel
        set channel [open [file join $folder run.sp] w]
        puts $channel "* $deck bench at 3.3 V, 27 C"
        foreach line $header {
            puts $channel $line
        }
        puts $channel ".option seed=1"
        puts $channel ".temp 27"
        puts $channel ".param vdd=3.3"
        puts $channel ".include cells.spice"
        puts $channel [join $lines \n]
        close $channel

        set result [vt::test::with_env {OMP_NUM_THREADS 1} {
            vt::test::run sh -c "cd '$folder' && exec ngspice -b run.sp"
        }]
        set outputs [list [dict get $result stdout] [dict get $result stderr]]
        if {[dict get $options -post] ne ""} {
            set here [pwd]
            cd $vt::test::root
            try {
                set post [vt::test::with_env [list SIGNOFF_DIR $folder] {
                    vt::test::run [info nameofexecutable] [dict get $options -post]
                }]
            } finally {
                cd $here
            }
            dict set result post $post
            lappend outputs [dict get $post stdout] [dict get $post stderr]
        }
    } finally {
        file delete -force $folder
    }
    set values [dict create]
    set errors {}
    foreach line [split [join $outputs \n] \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> key value]
                && [string is double -strict $value]} {
            dict lappend values $key $value
        }
        if {[regexp -nocase {error} $line]} {
            lappend errors $line
        }
    }
    set rows {}
    foreach {-> count} [regexp -all -inline {No\. of Data Rows : (\d+)} [dict get $result stdout]] {
        lappend rows $count
    }
    dict set result values $values
    dict set result errors $errors
    dict set result rows $rows
    return $result
}

# Header lines that include a corner of the kit's models, none for ""
proc vt::bench::kit {corner} {
    if {$corner eq ""} {
        return {}
    }
    if {$corner ne "tt"} {
        error "kit: no models for corner $corner, only tt"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1" \
        ".param process_mc_factor=1 mismatch_factor=1"]
    foreach part {continuous/parameters_fet_tt continuous/parameters_res_nom
            continuous/parameters_cap_nom continuous/models_global continuous/models_fet
            continuous/models_resistors continuous/models_capacitors
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
        set path [file join $combined $part.spice]
        if {![file isfile $path]} {
            error "PDK_ROOT: no sky130A model file $path"
        }
        lappend lines ".include \"$path\""
    }
    return $lines
}

# A run passed when every step ended with status 0 and none reported an error
proc vt::bench::passed {result} {
    set status [dict get $result status]
    if {[dict exists $result post]} {
        set status [expr {$status || [dict get $result post status]}]
    }
    return [expr {$status == 0 && ![llength [dict get $result errors]]}]
}

# One figure of a passing run, printed exactly once
proc vt::bench::figure {result name} {
    if {![passed $result]} {
        error "run failed: [join [dict get $result errors] {; }]"
    }
    if {![dict exists $result values $name]} {
        error "run printed no $name"
    }
    set printed [dict get $result values $name]
    if {[llength $printed] != 1} {
        error "run printed $name [llength $printed] times: $printed"
    }
    return [lindex $printed 0]
}

# Whether the run passed, which of some figures it printed, and its first refusal
proc vt::bench::outcome {result prefix names} {
    set found {}
    foreach name $names {
        if {[dict exists $result values $name]} {
            lappend found $name
        }
    }
    set refusals [lsearch -all -inline -glob [dict get $result errors] "Error: $prefix: *"]
    return [list [passed $result] $found [regsub "^Error: $prefix: " [lindex $refusals 0] {}]]
}

# Within a fraction of the expected value
proc vt::bench::near {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}
