# Net check of a bare guard ring

source [file join [file dirname [file normalize [info script]]] extrecords.tcl]

namespace eval vt::ringnet {
    # keywords of a flat .ext that carry no device
    variable plain {timestamp version tech style scale resistclasses parameters
        node substrate cap attr equiv merge killnode port}
    variable devices {device fet}
}

# Check one ring's extraction and return a one-line summary
#
# A ring holds no device, so signoff's LVS refuses it, and this check stands
# in: no device, and the tap net B is one net (the substrate for a p-tap
# ring, one well node for an n-tap ring).
proc vt::ringnet::check {kind path} {
    variable plain
    variable devices
    if {$kind ni {n p}} {
        error "kind: must be n or p, got '$kind'"
    }
    set records [vt::ext::records $path [concat $plain $devices]]

    # Collect the technology, nodes and substrate
    set tech ""
    set nodes {}
    set substrate ""
    foreach {number line} $records {
        set keyword [lindex $line 0]
        if {$keyword in $devices} {
            error "device: line $number holds a device, and a ring must hold none"
        }
        switch -- $keyword {
            tech { set tech [lindex $line 1] }
            node { lappend nodes [lindex $line 1] }
            substrate {
                if {$substrate ne ""} {
                    error "garbled: line $number is a second substrate record"
                }
                set substrate [lindex $line 1]
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "tech: the extraction is for '$tech', not sky130A"
    }
    if {$substrate eq ""} {
        error "garbled: no substrate record in '$path'"
    }

    # Match the tap net
    if {$kind eq "p"} {
        if {$substrate ne "B"} {
            error "net: a p-tap ring must be the substrate node B, got '$substrate'"
        }
        if {[llength $nodes] != 0} {
            error "net: a p-tap ring holds no net but the substrate, got [join $nodes {, }]"
        }
    } else {
        if {$nodes ne {B}} {
            error "net: an n-tap ring must be the single net B, got [llength $nodes]\
                net(s) [join $nodes {, }]"
        }
        if {$substrate eq "B"} {
            error "net: the n-tap ring B is shorted to the substrate"
        }
    }
    return "ring $kind: one net B, no device"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "error: usage: tclsh tools/ringnet.tcl KIND FILE.ext"
        exit 1
    }
    if {[catch {vt::ringnet::check {*}$argv} message]} {
        puts stderr "error: [lindex $argv 1]: $message"
        exit 1
    }
    puts "[lindex $argv 1]: $message"
}
