# Loop breaker against probes written into the schematic

source [file join [file dirname [file normalize [info script]]] cmloop.tcl]

namespace eval vt::cmloop {
    # figures compared for loop N, with N in place of the #
    variable compared {gain#_db phase#_10hz_deg pm#_deg pm#_freq_mhz pm#_crossings}

    # largest differences allowed
    variable degrees 3.0
    variable decibels 1.0
}

# Rewire a copy of the schematic for the probes written into the schematic
#
# The sed script must change exactly three lines: the .subckt line, the
# load pair M3, M4 and the CMFB pair M15, M16.
proc vt::cmloop::direct_netlist {netlist output} {
    variable root
    set script [file join $root benches opamp cmloop_direct.sed]
    if {[catch {exec sed -f $script $netlist > $output} message]} {
        error "sed failed on $netlist: $message"
    }
    set lines {}
    foreach path [list $netlist $output] {
        set channel [open $path r]
        lappend lines [split [::read $channel] \n]
        close $channel
    }
    lassign $lines before after
    set changed 0
    foreach old $before new $after {
        if {$old ne $new} {
            incr changed
        }
    }
    if {[llength $before] != [llength $after] || $changed != 3} {
        error "cmloop_direct.sed changed $changed line(s) of $netlist, not the 3 of the direct break"
    }
}

# The compared figures of one run
#
# A run may end in the refusal of its own loop as not negative feedback,
# since the comparison includes the phase at 10 Hz. Any other Error line,
# and any missing figure, fails.
proc vt::cmloop::compared_figures {output names {refusal ""}} {
    lassign [printed $output $names] values errors
    foreach line $errors {
        if {$line ne $refusal} {
            error "ngspice failed: $line"
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
    }
    return $values
}

# Differences between two sets of figures beyond the limits
#
# Phases are compared modulo 360 degrees, so -179.9 and 179.9 are 0.2 apart.
proc vt::cmloop::disagreements {tool direct loops} {
    variable degrees
    variable decibels
    set found {}
    foreach loop $loops {
        foreach {name limit unit} [list gain${loop}_db $decibels dB \
                phase${loop}_10hz_deg $degrees degrees pm${loop}_deg $degrees degrees] {
            foreach {side figures} [list breaker $tool "direct probes" $direct] {
                if {![dict exists $figures $name]} {
                    error "the $side gave no $name"
                }
            }
            set difference [expr {[dict get $tool $name] - [dict get $direct $name]}]
            if {$unit eq "degrees"} {
                set difference [expr {fmod(fmod($difference, 360.0) + 540.0, 360.0) - 180.0}]
            }
            if {abs($difference) > $limit} {
                lappend found [format "%s differs by %.3g %s, more than %g" \
                    $name [expr {abs($difference)}] $unit $limit]
            }
        }
    }
    return $found
}

# Measure both loops both ways at one corner
proc vt::cmloop::compare {netlist header folder} {
    variable root
    variable loops
    variable compared
    set tool [dict create]
    foreach {loop net} $loops {
        lassign [run_loop $netlist $header $folder $loop $net] status output
        set refusal "Error: opamp cmloop $loop: the loop is not negative feedback at 10 Hz"
        set names [string map [list # $loop] $compared]
        if {[catch {compared_figures $output $names $refusal} values]} {
            error "breaker, loop $loop at $net: $values"
        }
        if {$status != 0 && $refusal ni [lmap line [split $output \n] {string trim $line}]} {
            error "breaker, loop $loop at $net: ngspice ended with status $status and no refusal"
        }
        set tool [dict merge $tool $values]
    }

    set direct_netlist [file join $folder opamp_direct.spice]
    direct_netlist $netlist $direct_netlist
    set deck [file join $folder cmloop_direct.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck [file join $root benches opamp cmloop_direct.sp] $header $direct_netlist ""]
    close $channel
    puts "cmloop_compare: both loops broken directly in $direct_netlist"
    lassign [simulate $deck] status output
    set names [concat {*}[lmap {loop net} $loops {string map [list # $loop] $compared}]]
    if {[catch {compared_figures $output $names} direct]} {
        error "direct probes: $direct"
    }
    if {$status != 0} {
        error "direct probes: ngspice ended with status $status"
    }
    return [list $tool $direct]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        lassign [vt::cmloop::compare {*}[vt::cmloop::inputs]] tool direct
        set found [vt::cmloop::disagreements $tool $direct [dict keys $vt::cmloop::loops]]
    } message]} {
        puts "error: cmloop_compare: $message"
        exit 1
    }
    dict for {name value} $tool {
        puts "breaker_$name = $value"
        puts "direct_$name = [dict get $direct $name]"
    }
    if {[llength $found]} {
        foreach line $found {
            puts "error: cmloop_compare: $line"
        }
        exit 1
    }
    puts "cmloop_compare: the breaker agrees with the probes written into the schematic within\
        $vt::cmloop::degrees degrees and $vt::cmloop::decibels dB"
}
