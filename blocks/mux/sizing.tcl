# T-switch sizing

namespace eval mux_sizing {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]

    # Limit of the on_resistance row and the design target below it (Ohm)
    variable limit 500
    variable target 400

    # Conditions of the on_resistance row
    variable vdd 3.0
    variable processes {tt ss ff}
    variable temps {0 27 100}
    variable line_low 0.7
    variable line_high 1.7
    variable line_step 0.05
    variable probe 1e-3

    # Candidates, smallest first: nMOS and pMOS fingers of each series gate
    #
    # The pMOS is twice the nMOS because the top of the line range, where
    # the nMOS is nearly off, sets the worst case.
    variable finger {5 0.5}
    variable candidates {{8 16} {10 20} {12 24} {14 28} {16 32} {20 40}}
    variable shunt {5 0.5 2}

    variable ngspice ngspice
}

source [file join $mux_sizing::folder tswitch.tcl]
source [file join $mux_sizing::root tools ngspice.tcl]

# Stop with a message
proc mux_sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

# Print a progress line at once
proc mux_sizing::say {message} {
    puts $message
    flush stdout
}

# Points of the line sweep
proc mux_sizing::points {} {
    variable line_low
    variable line_high
    variable line_step
    return [expr {int(round(($line_high - $line_low) / $line_step)) + 1}]
}

# Sizes dict of one candidate
proc mux_sizing::candidate_sizes {candidate} {
    variable finger
    variable shunt
    lassign $candidate nfingers pfingers
    return [dict create series_nfet [list {*}$finger $nfingers] \
        series_pfet [list {*}$finger $pfingers] shunt_nfet $shunt]
}

# Label of one candidate, such as n12p24
proc mux_sizing::label {candidate} {
    return n[lindex $candidate 0]p[lindex $candidate 1]
}

# Check the kit and return the folder of its combined models
proc mux_sizing::kit {} {
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    if {$pdk ne "sky130A"} {
        fail "PDK $pdk: the sizing reads the sky130A models only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    foreach part {continuous/models_fet.spice corners/tt.spice rescap/res_typical__cap_typical.spice} {
        if {![file isfile [file join $combined $part]]} {
            fail "PDK_ROOT: no [file join sky130A libs.tech combined $part]"
        }
    }
    return $combined
}

# Kit header of one process corner, with the include lines of a signoff run
proc mux_sizing::header {combined process} {
    set parasitics [dict get {tt {nom typical} ss {high high} ff {low low}} $process]
    lassign $parasitics short long
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part [list continuous/parameters_fet_$process.spice \
            continuous/parameters_res_$short.spice continuous/parameters_cap_$short.spice \
            continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${long}__cap_$long.spice rescap/res_${long}__cap_${long}__lin.spice] {
        lappend lines ".include [file join $combined $part]"
    }
    lappend lines ".option seed=1"
    return [join $lines \n]
}

# Deck that sweeps every candidate over the line range at every temperature
#
# Each candidate has its own sources. VY holds Y a probe step below A, so
# the current through VY gives the on-resistance at each line voltage.
proc mux_sizing::deck {combined process} {
    variable candidates
    variable temps
    variable vdd
    variable line_low
    variable line_high
    variable line_step
    variable probe
    lappend lines "* T-switch on-resistance at $process, $vdd V" [header $combined $process]
    foreach candidate $candidates {
        lappend lines [tswitch::netlist tswitch_[label $candidate] [candidate_sizes $candidate]]
    }
    lappend lines "VDD vdd 0 $vdd" "VSS vss 0 0" "VON on 0 $vdd" "VONB onb 0 0" "VLINE line 0 1.2"
    foreach candidate $candidates {
        set name [label $candidate]
        lappend lines "VA_$name a_$name line 0" "VY_$name y_$name a_$name -$probe" \
            "X$name a_$name y_$name on onb vdd vss tswitch_$name"
    }
    lappend lines .control "set noaskquit"
    foreach temp $temps {
        lappend lines "option temp=$temp" "dc VLINE $line_low $line_high $line_step" "let points = length(v(line))"
        foreach candidate $candidates {
            set name [label $candidate]
            lappend lines "let ron = $probe / abs(i(VY_$name))" "let worst = vecmax(ron)" \
                "let at = vecmax(v(line) * (ron ge worst))" \
                "echo ron $name $temp \$&worst \$&at \$&points"
        }
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# Run one process corner in its own folder and return its standard output
proc mux_sizing::run_corner {folder combined process} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        fail "$ngspice: not found on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [deck $combined $process]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    return [vt::ngspice::run $folder $ngspice mux_sizing::fail]
}

# Read one word as a finite positive number
proc mux_sizing::positive {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || abs(double($word)) > 1.7976931348623157e308 || $word <= 0} {
        fail "garbled $what '$word'"
    }
    return [expr {double($word)}]
}

# Read the ron lines of one corner's output
#
# Every candidate must be printed exactly once at every temperature, from a
# sweep of the full point count, so a line that ngspice failed to print
# stops the run. The result maps {label temp} to {ron_ohm line_v}.
proc mux_sizing::parse {text labels temps points} {
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "ron"} {
            continue
        }
        if {[llength $words] != 6} {
            fail "ron line with [llength $words] words, not 6: [string trim $line]"
        }
        lassign $words tag name temp ron at count
        if {$name ni $labels} {
            fail "ron line of unknown candidate $name: [string trim $line]"
        }
        if {$temp ni $temps} {
            fail "ron line at unknown temperature $temp: [string trim $line]"
        }
        if {[dict exists $result [list $name $temp]]} {
            fail "ron line repeated for $name at $temp C"
        }
        set ron [positive $ron "on-resistance of $name at $temp C"]
        set at [positive $at "line voltage of $name at $temp C"]
        if {$count ne $points} {
            fail "sweep of $name at $temp C has '$count' points, not $points"
        }
        dict set result [list $name $temp] [list $ron $at]
    }
    foreach name $labels {
        foreach temp $temps {
            if {![dict exists $result [list $name $temp]]} {
                fail "no ron line for $name at $temp C"
            }
        }
    }
    return $result
}

# Return the worst entry of a dict of {ron_ohm line_v} as {key ron_ohm line_v}
proc mux_sizing::worst {table} {
    if {[dict size $table] == 0} {
        fail "no on-resistance to pick the worst from"
    }
    set best ""
    dict for {key entry} $table {
        if {$best eq "" || [lindex $entry 0] > [lindex $best 1]} {
            set best [list $key {*}$entry]
        }
    }
    return $best
}

# Return the first candidate whose worst on-resistance meets the target
#
# The table maps {label process temp} to {ron_ohm line_v}.
proc mux_sizing::choose {table labels target} {
    foreach name $labels {
        set own [dict filter $table script {key entry} {expr {[lindex $key 0] eq $name}}]
        set worst [worst $own]
        if {[lindex $worst 1] <= $target} {
            return [list $name {*}$worst]
        }
    }
    fail "no candidate meets the target of $target Ohm"
}

# Print the table of one candidate over processes and temperatures
proc mux_sizing::report {table name processes temps} {
    say [format "%-8s %-5s %10s %10s" process temp ron_ohm at_v]
    foreach process $processes {
        foreach temp $temps {
            lassign [dict get $table [list $name $process $temp]] ron at
            say [format "%-8s %-5s %10.1f %10.2f" $process $temp $ron $at]
        }
    }
}

# Write sizes.tcl
proc mux_sizing::write_sizes {path sizes worst} {
    lassign $worst name key ron at
    lassign $key label process temp
    set lines [list "# T-switch sizes, generated by blocks/mux/sizing.tcl; do not edit" "" \
        "namespace eval mux_sizes \{"]
    foreach entry {series_nfet series_pfet shunt_nfet} {
        lappend lines "    variable $entry \{[dict get $sizes $entry]\}"
    }
    lappend lines "    variable ron_worst_ohm [format %.1f $ron]" \
        "    variable ron_worst_at \{$process $temp [format %.2f $at]\}" "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Sweep every candidate at every corner, choose one and write sizes.tcl
proc mux_sizing::run {scratch output} {
    variable candidates
    variable processes
    variable temps
    variable target
    variable limit
    variable vdd
    set combined [kit]
    set labels [lmap candidate $candidates {label $candidate}]
    set table [dict create]

    # Sweep each process corner
    foreach process $processes {
        say "sweeping $process at $vdd V, [join $temps {, }] C"
        set text [run_corner [file join $scratch $process] $combined $process]
        dict for {key entry} [parse $text $labels $temps [points]] {
            lassign $key name temp
            dict set table [list $name $process $temp] $entry
        }
    }

    # Print every candidate's worst
    say [format "%-10s %10s  %s" candidate worst_ohm corner]
    foreach name $labels {
        set own [dict filter $table script {key entry} {expr {[lindex $key 0] eq $name}}]
        lassign [worst $own] key ron at
        say [format "%-10s %10.1f  %s %s C, %.2f V" $name $ron [lindex $key 1] [lindex $key 2] $at]
    }

    # Choose and report
    set chosen [choose $table $labels $target]
    set name [lindex $chosen 0]
    set candidate [lindex $candidates [lsearch -exact $labels $name]]
    say "chosen $name, worst [format %.1f [lindex $chosen 2]] Ohm against the target of $target and the limit of $limit"
    report $table $name $processes $temps
    write_sizes $output [candidate_sizes $candidate] $chosen
    say "wrote $output"
}

proc mux_sizing::main {arguments} {
    variable folder
    variable root
    if {[llength $arguments] > 1} {
        fail "usage: tclsh blocks/mux/sizing.tcl ?OUTPUT?"
    }
    set output [file join $folder sizes.tcl]
    if {[llength $arguments] == 1} {
        set output [lindex $arguments 0]
    }
    run [file join $root build mux sizing] $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mux_sizing::main $::argv} message options]} {
        if {[dict get $options -errorcode] in {SIZING TSWITCH}} {
            puts stderr "error: sizing: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
