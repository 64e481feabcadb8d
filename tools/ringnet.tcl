# Net check of a bare guard ring

source [file join [file dirname [file normalize [info script]]] readers.tcl]

namespace eval vt::ringnet {
    # keywords of a flat .ext that carry no device
    variable plain {timestamp version tech style scale resistclasses parameters
        node substrate cap attr equiv merge killnode port}
    variable devices {device fet}

}

# Check one ring's extraction and return a one-line summary
#
# A ring holds no device, so signoff's LVS refuses it, and this check stands
# in: no device, the tap net B is one net (the substrate for a p-tap ring,
# one well node for an n-tap ring) with its port record, and the tap has the
# area and perimeter of the ring that the cell name gives.
proc vt::ringnet::check {cell path} {
    variable plain
    variable devices
    set classes $vt::read::classes
    set tap [expr {round($vt::read::ring_tap / $vt::read::grid)}]
    lassign [vt::read::ring_size $cell] kind width height
    set records [vt::read::ext_records $path [concat $plain $devices]]

    # Collect the technology, ports, nodes and substrate
    set tech ""
    set ports {}
    set nodes {}
    set node_records [dict create]
    foreach {number line} $records {
        set keyword [lindex $line 0]
        if {$keyword in $devices} {
            error "device: line $number holds a device, and a ring must hold none"
        }
        switch -- $keyword {
            tech { set tech [lindex $line 1] }
            resistclasses {
                if {[llength $line] != $classes + 1} {
                    error "resistclasses: line $number names [expr {[llength $line] - 1}]\
                        resist classes, not the $classes of sky130A, so the tap's class is unknown"
                }
            }
            port { lappend ports [lindex $line 1] }
            node {
                lappend nodes [lindex $line 1]
                dict set node_records [lindex $line 1] $line
            }
            substrate {
                set substrate [lindex $line 1]
                set substrate_record $line
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "tech: the extraction is for '$tech', not sky130A"
    }

    # Match the tap net
    if {$kind eq "p"} {
        if {$substrate ne "B"} {
            error "net: a p-tap ring must be the substrate node B, got '$substrate'"
        }
        if {[llength $nodes] != 0} {
            error "net: a p-tap ring holds no net but the substrate, got [join $nodes {, }]"
        }
        set record $substrate_record
    } else {
        if {$nodes ne {B}} {
            error "net: an n-tap ring must be the single net B, got [llength $nodes]\
                net(s) [join $nodes {, }]"
        }
        if {$substrate eq "B"} {
            error "net: the n-tap ring B is shorted to the substrate"
        }
        set record [dict get $node_records B]
    }
    if {"B" ni $ports} {
        error "port: the extraction has no port record of B"
    }

    # Compare the tap with the ring that the name gives
    lassign [vt::read::tap_size $record $kind] area perimeter
    set outer_x [expr {$width + 2 * $tap}]
    set outer_y [expr {$height + 2 * $tap}]
    set want_area [expr {$outer_x * $outer_y - $width * $height}]
    set want_perimeter [expr {2 * ($outer_x + $outer_y + $width + $height)}]
    set size "[um $width] um by [um $height] um"
    if {$area != $want_area || $perimeter != $want_perimeter} {
        error "size: the tap of B is [um2 $area] um2 and [um $perimeter] um around, but a\
            ring around $size has [um2 $want_area] um2 and [um $want_perimeter] um"
    }
    return "ring $kind around $size: one net B with its port, no device, tap of\
        [um2 $area] um2 and [um $perimeter] um"
}

# Lengths and areas of 5 nm units in um and um2
proc vt::ringnet::um {units} {
    return [format %.3f [expr {$units * $vt::read::grid}]]
}

proc vt::ringnet::um2 {units} {
    return [format %.5f [expr {$units * $vt::read::grid * $vt::read::grid}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "error: usage: tclsh tools/ringnet.tcl CELL FILE.ext"
        exit 1
    }
    if {[catch {vt::ringnet::check {*}$argv} message]} {
        puts stderr "error: [lindex $argv 1]: $message"
        exit 1
    }
    puts "[lindex $argv 1]: $message"
}
