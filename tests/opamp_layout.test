# Op-amp layout procedures

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
puts "opamp_layout.test: wiring spacing check, bus reach of the wiring and device extents of the op-amp layout"

# Stand in for the Magic commands that vt::rect calls
proc snap {args} {}
proc box {args} {}
proc paint {args} {}

# Load the layout procedures without drawing
namespace eval layout {
    variable library 1
}
source [file join $root blocks opamp layout.tcl]

# Record shapes as if painted, returning the spacing check's outcome
proc spacing_of {shapes} {
    set layout::shapes $shapes
    set status [catch {layout::check_spacing} message]
    return [list $status $message]
}

# Write a .mag file into the scratch folder
set work [vt::test::scratch opamp-layout]
proc write_mag {name text} {
    set path [file join $::work $name.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [file join $::work $name]
}

test spacing-1.1 {metal3 of two nets exactly 0.3 um apart passes} {
    spacing_of {{m3 A 0 0 1 1} {m3 B 1.3 0 2 1}}
} {0 {}}

test spacing-1.2 {metal3 of two nets 0.295 um apart fails, naming both nets} {
    lassign [spacing_of {{m3 A 0 0 1 1} {m3 B 1.295 0 2 1}}] status message
    list $status [regexp {m3 of A .* and B .* closer than 0.3 um} $message]
} {1 1}

test spacing-1.3 {the same pair in the other order fails too} {
    lassign [spacing_of {{m3 B 1.295 0 2 1} {m3 A 0 0 1 1}}] status message
    list $status [regexp {m3 of B .* and A .* closer than 0.3 um} $message]
} {1 1}

test spacing-1.4 {metal3 of two nets 0.295 um apart in y fails} {
    lindex [spacing_of {{m3 A 0 0 1 1} {m3 B 0 1.295 1 2}}] 0
} 1

test spacing-1.5 {overlapping shapes of one net pass} {
    spacing_of {{m4 A 0 0 1 1} {m4 A 0.5 0.5 2 2}}
} {0 {}}

test spacing-1.6 {overlapping shapes of two nets on different layers pass} {
    spacing_of {{m3 A 0 0 1 1} {m4 B 0 0 1 1}}
} {0 {}}

test spacing-1.7 {metal1 and metal2 keep 0.14 um: exactly passes, 0.135 um fails} {
    list [lindex [spacing_of {{m1 A 0 0 1 1} {m1 B 1.14 0 2 1}}] 0] \
        [lindex [spacing_of {{m1 A 0 0 1 1} {m1 B 1.135 0 2 1}}] 0] \
        [lindex [spacing_of {{m2 A 0 0 1 1} {m2 B 1.14 0 2 1}}] 0] \
        [lindex [spacing_of {{m2 A 0 0 1 1} {m2 B 1.135 0 2 1}}] 0]
} {0 1 0 1}

test spacing-1.8 {shapes that only touch at a corner closer than the rule fail} {
    lindex [spacing_of {{m4 A 0 0 1 1} {m4 B 1.2 1.2 2 2}}] 0
} 1

test spacing-1.9 {every conflict is listed} {
    lassign [spacing_of {{m3 A 0 0 1 1} {m3 B 1.1 0 2 1} {m3 C 2.1 0 3 1}}] status message
    list $status [llength [lrange [split $message \n] 1 end]]
} {1 2}

test spacing-1.10 {a layer the check has no rule for fails} {
    lindex [spacing_of {{m5 A 0 0 1 1} {m5 B 3 0 4 1}}] 0
} 1

test device-box-1.1 {leaf instances in a magscale 1 2 file, ring pieces left out} {
    set base [write_mag half "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< properties >>\nuse vt_nfet_w1_l1  unit_0\ntimestamp 1\ntransform 1 0 200 0 1 0\nbox 0 0 100 200\nuse vt_ndum_w1_l1  dummy_0\ntimestamp 1\ntransform -1 0 600 0 1 0\nbox 0 0 100 200\nuse vt_ptap_h_l5  ring_0\ntimestamp 1\ntransform 1 0 -1000 0 1 -1000\nbox 0 0 5000 82\n<< end >>\n"]
    layout::device_box $base
} {1.0 0.0 3.0 1.0}

test device-box-1.2 {a file without magscale is read in lambda} {
    set base [write_mag lambda "magic\ntech sky130A\ntimestamp 1\nuse vt_rhpo_w1_l1  segment_0\ntimestamp 1\ntransform 1 0 100 0 1 0\nbox 0 -50 100 200\n<< end >>\n"]
    layout::device_box $base
} {1.0 -0.5 2.0 2.0}

test device-box-1.3 {a cell with only ring pieces fails} -body {
    set base [write_mag rings "magic\ntech sky130A\nmagscale 1 2\nuse vt_ntap_corner  corner_0\ntimestamp 1\ntransform 1 0 0 0 1 0\nbox 0 0 82 82\n<< end >>\n"]
    layout::device_box $base
} -returnCodes error -match glob -result {*holds no device instance*}

test device-box-1.4 {a missing file fails} -body {
    layout::device_box [file join $work absent]
} -returnCodes error -match glob -result {*absent.mag*}

test device-box-1.5 {a use without its transform fails} -body {
    set base [write_mag garbled "magic\ntech sky130A\nmagscale 1 2\nuse vt_nfet_w1_l1  unit_0\ntimestamp 1\nbox 0 0 100 200\n<< end >>\n"]
    layout::device_box $base
} -returnCodes error -match glob -result {*no transform*}

test grid-1.1 {coordinates round to the 5 nm grid} {
    list [layout::grid 1.0024] [layout::grid 1.0026] [layout::grid -22.7]
} {1.0 1.005 -22.7}


# Stand-in buses and instance extents for the wiring procedures
rename layout::pins layout::pins_drawn
rename layout::extent layout::extent_drawn
proc layout::pins {id port} {
    return [dict get $::buses $port]
}
proc layout::extent {id} {
    return $::extent
}
proc drop_of {buses args} {
    set ::buses $buses
    set layout::shapes {}
    set status [catch {layout::drop X {*}$args} result]
    return [list $status $result]
}
set two {S {{m2 0.0 1.0 10.0 1.5} {m2 0.0 5.0 10.0 5.5}}}

test drop-1.1 {a via inside every bus returns the bus centres and y} {
    drop_of $two S VSS 5.0 8.0
} {0 {1.25 5.25 8.0}}

test drop-1.2 {a via whose side ends exactly at the bus end passes} {
    lindex [drop_of $two S VSS 9.85] 0
} 0

test drop-1.3 {a via 5 nm past the right end of a bus fails, naming port, net and x} -body {
    lindex [drop_of $two S VSS 9.855] 1
} -match glob -result {X S: the bus at y = 1.25 um runs from x = 0.0 to 10.0 um and does not reach the via to VSS at x = 9.855 um}

test drop-1.4 {a via 5 nm past the left end of a bus fails} {
    lindex [drop_of $two S VSS 0.145] 0
} 1

test drop-1.5 {a short second bus fails} {
    lindex [drop_of {S {{m2 0.0 1.0 10.0 1.5} {m2 0.0 5.0 4.0 5.5}}} S VSS 5.0] 0
} 1

test drop-1.6 {a short first bus fails too} {
    lindex [drop_of {S {{m2 0.0 1.0 4.0 1.5} {m2 0.0 5.0 10.0 5.5}}} S VSS 5.0] 0
} 1

test drop-1.7 {a 1 um wire's wider via needs more bus} {
    list [lindex [drop_of $two S VSS 9.6 "" 1.0] 0] [lindex [drop_of $two S VSS 9.65 "" 1.0] 0]
} {0 1}

test drop-1.8 {a port with no bus fails} -body {
    lindex [drop_of {S {}} S VSS 5.0] 1
} -result {X S: no bus to drop VSS from}

test reaches-1.1 {reaches is true only where every bus lies under the via} {
    set ::buses {S {{m2 0.0 1.0 10.0 1.5} {m2 2.0 5.0 10.0 5.5}}}
    list [layout::reaches X S 5.0] [layout::reaches X S 2.15] [layout::reaches X S 2.145] \
        [layout::reaches X S 9.855]
} {1 1 0 0}

test reaches-1.2 {a port with no bus reaches nowhere} {
    set ::buses {S {}}
    layout::reaches X S 5.0
} 0

test within-1.1 {an x that every bus reaches stays} {
    set ::buses {S {{m2 0.0 1.0 10.0 1.5} {m2 2.0 5.0 8.0 5.5}}}
    layout::within X S 5.0
} 5.0

test within-1.2 {an x left of the shared span moves to its left end} {
    set ::buses {S {{m2 0.0 1.0 10.0 1.5} {m2 2.0 5.0 8.0 5.5}}}
    layout::within X S -60
} 2.15

test within-1.3 {an x right of it moves to its right end, whichever bus is shorter} {
    set ::buses {S {{m2 2.0 1.0 8.0 1.5} {m2 0.0 5.0 10.0 5.5}}}
    layout::within X S 60
} 7.85

test within-1.4 {buses that share no x fail} -body {
    set ::buses {S {{m2 0.0 1.0 3.0 1.5} {m2 5.0 5.0 10.0 5.5}}}
    layout::within X S 4.0
} -returnCodes error -result {X S: its buses share no x for a via}

test ring-taps-1.1 {a tap whose pad passes the ring's end fails} -body {
    set ::extent {0.0 0.0 10.0 4.0}
    layout::ring_taps X VSS 9.8 top
} -returnCodes error -match glob -result {X: its ring runs from x = 0.0 to 10.0 um and does not reach the tap to VSS at x = 9.8 um}

test ring-taps-1.2 {a tap on the other side of the ring fails too} -body {
    set ::extent {0.0 0.0 10.0 4.0}
    layout::ring_taps X VSS 0.2 top
} -returnCodes error -match glob -result {*does not reach the tap*}

test port-kinds-1.1 {every schematic port has a direction and a use, and no other net has} {
    list [lsort [dict keys $layout::port_kinds]] [lsort $schematic::ports]
} [list [lsort {INP INN OUTP OUTN VOCM IREF VDD VSS}] [lsort {INP INN OUTP OUTN VOCM IREF VDD VSS}]]

test port-kinds-1.2 {the supplies are power and ground, the outputs outputs} {
    lmap net {VDD VSS OUTP OUTN INP} {dict get $layout::port_kinds $net}
} {{inout power} {inout ground} {output analog} {output analog} {input analog}}

test port-kinds-1.3 {a port with no direction and use fails before anything is painted} -body {
    layout::port_pin X1 m3 0 0 1 1
} -returnCodes error -result {layout: no direction and use for port X1}

rename layout::pins {}
rename layout::extent {}
rename layout::pins_drawn layout::pins
rename layout::extent_drawn layout::extent

file delete -force $work
foreach command {snap box paint} {
    rename $command {}
}
namespace delete layout
cleanupTests
