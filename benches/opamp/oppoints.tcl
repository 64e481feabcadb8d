# Op-amp operating-point table

namespace eval oppoints {
    variable parameters {id gm gds vth vgs vds vdsat}
}

# Refuse the run with a message that main prints as an Error line
proc oppoints::fail {message} {
    return -code error -errorcode {OPPOINTS REFUSED} $message
}

# Read a whole file of the run folder
proc oppoints::slurp {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        fail "no $name in $folder"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A finite number, or a refusal that names where it came from
proc oppoints::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

# Cell of each instance of the op-amp, and finger count, w and l of each
# device group of each cell, from a hierarchical netlist
proc oppoints::fingers {netlist} {
    set cells [dict create]
    set instances [dict create]
    set cell ""
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq "opamp" && [string match X* [lindex $words 0]]} {
            dict set instances [lindex $words 0] [lindex $words end]
            continue
        }
        if {$cell eq "" || $cell eq "opamp"} {
            continue
        }
        if {![regexp {^X([A-C])[0-9]+$} [lindex $words 0] -> group]} {
            continue
        }
        set w ""
        set l ""
        foreach word $words {
            regexp {^w=(\S+)$} $word -> w
            regexp {^l=(\S+)$} $word -> l
        }
        if {$w eq "" || $l eq ""} {
            fail "$cell: [lindex $words 0] has no w or l"
        }
        if {[dict exists $cells $cell $group]} {
            dict with cells $cell $group {
                incr count
            }
        } else {
            dict set cells $cell $group [dict create count 1 w $w l $l]
        }
    }
    if {![dict size $instances]} {
        fail "the netlist holds no subcircuit opamp with instances of primitives, so it is not the schematic"
    }
    return [list $instances $cells]
}

# Parameters of each shown device, in the order of the log
proc oppoints::shown {log} {
    variable parameters
    set devices {}
    set current ""
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^device ([A-Z][A-Z0-9]*) (X\w+) ([A-C]+)$} $line -> name instance groups]} {
            if {$current ne ""} {
                fail "[lindex $current 0]: the log shows only [dict keys $values]"
            }
            set current [list $name $instance $groups]
            set values [dict create]
            continue
        }
        if {$line eq "devices end"} {
            break
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^(\w+)\s+(\S+)$} $line -> key value] && $key in $parameters} {
            dict set values $key [number $value "[lindex $current 0] $key"]
            if {[dict size $values] == [llength $parameters]} {
                lappend devices [concat $current [list $values]]
                set current ""
            }
        }
    }
    if {$line ne "devices end"} {
        fail "the log ends before 'devices end'"
    }
    if {$current ne ""} {
        fail "[lindex $current 0]: the log shows only [dict keys $values]"
    }
    if {![llength $devices]} {
        fail "the log shows no device"
    }
    return $devices
}

# Table rows and figures of the shown devices
proc oppoints::table {devices instances cells} {
    set rows {}
    set saturated 0
    set least ""
    foreach device $devices {
        lassign $device name instance groups values
        if {![dict exists $instances $instance]} {
            fail "$name: no instance $instance in the op-amp"
        }
        set cell [dict get $instances $instance]
        set count 0
        foreach group [split $groups ""] {
            if {![dict exists $cells $cell $group]} {
                fail "$name: $cell has no device $group"
            }
            incr count [dict get $cells $cell $group count]
        }
        set group [string index $groups 0]
        set w [dict get $cells $cell $group w]
        set l [dict get $cells $cell $group l]
        dict with values {
            set current [expr {abs($id) * $count}]
            set margin [expr {abs($vds) - abs($vdsat)}]
            lappend rows [list $name $instance $count $w $l \
                [format %.2f [expr {$current * 1e6}]] \
                [format %.1f [expr {abs($gm) * $count * 1e6}]] \
                [format %.3f [expr {abs($gds) * $count * 1e6}]] \
                [format %.1f [expr {abs($gm) / abs($id)}]] \
                [format %.0f [expr {(abs($vgs) - abs($vth)) * 1e3}]] \
                [format %.3f [expr {abs($vds)}]] \
                [format %.0f [expr {abs($vdsat) * 1e3}]]]
        }
        if {$margin > 0} {
            incr saturated
        }
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $name $margin]
        }
    }
    return [list $rows $saturated $least]
}

# Write the table into the run folder and print the figures
proc oppoints::main {folder} {
    lassign [fingers [slurp $folder cells.spice]] instances cells
    set devices [shown [slurp $folder run.log]]
    lassign [table $devices $instances $cells] rows saturated least

    set lines [list \
        "| Device | Instance | Fingers | W, um | L, um | ID, uA | gm, uS | gds, uS | gm/ID, 1/V | VGS - Vth, mV | VDS, V | VDSAT, mV |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    set channel [open [file join $folder oppoints.md] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    puts "devices = [llength $rows]"
    puts "saturated = $saturated"
    puts [format "least_vds_margin_mv = %.1f" [expr {[lindex $least 1] * 1e3}]]
    puts "opamp oppoints: the least VDS - VDSAT is that of [lindex $least 0]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts "Error: opamp oppoints: give the run folder, or run under signoff with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {oppoints::main $folder} message]} {
        puts "Error: opamp oppoints: $message"
        exit 1
    }
}
