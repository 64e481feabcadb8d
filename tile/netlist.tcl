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
#
# The text goes to NAME.spice.partial and is renamed into place once it is
# closed. On any failure the partial file and every folder made here are
# deleted again, so a refused write leaves no new file behind.
proc vt::netlist::write {placement folder} {
    set text [text $placement]
    set path [file join $folder [dict get $placement name].spice]
    set partial $path.partial

    # Refuse an output that cannot take the file
    if {$folder eq ""} {
        error "outdir: the output folder name is empty"
    }
    if {[file isdirectory $path]} {
        error "outdir: '$path' is a folder, so the netlist cannot be written there"
    }
    if {[file isdirectory $partial]} {
        error "outdir: '$partial' is a folder, so the netlist cannot be written"
    }

    # Note the folders that do not exist yet, then make them
    set made {}
    set parent $folder
    while {![file exists $parent] && [file dirname $parent] ne $parent} {
        set made [linsert $made 0 $parent]
        set parent [file dirname $parent]
    }
    if {[file exists $parent] && ![file isdirectory $parent]} {
        error "outdir: '$parent' is a file, not a folder"
    }
    if {[catch {file mkdir $folder} message options]} {
        remove $made {}
        error "outdir: cannot make the folder '$folder': [reason $message $options]"
    }

    # Write the partial file and move it into place
    if {[catch {
        set channel [open $partial w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $partial $path
    } message options]} {
        remove $made $partial
        error "outdir: cannot write '$path': [reason $message $options]"
    }
    return $path
}

# Cause of a failed file operation, without the Tcl wording around it
proc vt::netlist::reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return $message
}

# Delete a partial file and the folders made for it, the deepest first
proc vt::netlist::remove {folders partial} {
    if {$partial ne ""} {
        catch {file delete $partial}
    }
    foreach folder [lreverse $folders] {
        if {[file isdirectory $folder] && [file type $folder] eq "directory"} {
            catch {file delete $folder}
        }
    }
}
