# SPICE netlists written from placement descriptions

namespace eval vt::netlist {}

# Number formatting for device sizes
proc vt::netlist::um {value} {
    return [format %g $value]
}

# Subcircuit text of a common-centroid pair, one line a finger and a dummy
proc vt::netlist::pair {placement} {
    return [fingers $placement ""]
}

# Subcircuit text of a mirror, every gate on G
proc vt::netlist::mirror {placement} {
    return [fingers $placement G]
}

# One line a finger and a dummy, in placement order
proc vt::netlist::fingers {placement gate_net} {
    set name [dict get $placement name]
    set model [dict get $placement model]
    set size "w=[um [dict get $placement w]] l=[um [dict get $placement l]]"
    set lines [list "* $name, written by tile/netlist.tcl" \
        ".subckt $name [dict get $placement ports]"]
    set count [dict create D 0]
    foreach row [dict get $placement units] {
        foreach unit $row {
            if {$unit eq "D"} {
                dict incr count D
                lappend lines "XD[dict get $count D] S S S B $model $size"
                continue
            }
            # both fingers of a unit share the drain strip between them
            set gate [expr {$gate_net eq "" ? "G$unit" : $gate_net}]
            foreach finger {1 2} {
                dict incr count $unit
                lappend lines "X$unit[dict get $count $unit] D$unit $gate S B $model $size"
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Subcircuit text of a bare guard ring
proc vt::netlist::ring {placement} {
    set name [dict get $placement name]
    return "* $name, written by tile/netlist.tcl\n.subckt $name [dict get $placement ports]\n.ends $name\n"
}

# Subcircuit text of any placement
proc vt::netlist::text {placement} {
    set primitive [dict get $placement primitive]
    switch -- $primitive {
        caparray { return [vt::cap::netlist $placement] }
        resarray { return [vt::res::netlist $placement] }
        default { return [$primitive $placement] }
    }
}

# Write a netlist whole, or nothing
proc vt::netlist::write {placement folder} {
    set text [text $placement]
    file mkdir $folder
    set path [file join $folder [dict get $placement name].spice]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}
