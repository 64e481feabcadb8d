# Loop breaker on small cells, an extracted tile and the op-amp schematic

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
source [file join $root tools loopbreak.tcl]
set cases [file join $root tests cases loopbreak]
set fixtures [file join $root tests fixtures]
puts "loopbreak.test: loop breaker on cases, an extracted tile and the op-amp schematic"

# Break a netlist into a scratch folder
#
# The result is the tool's dict with the written text added under text and
# the written cell, read back by the tool, under ports and elements. A
# failure returns the error message prefixed with "error: ".
proc lb_run {path cell net} {
    set folder [vt::test::scratch loopbreak]
    set output [file join $folder broken.spice]
    try {
        if {[catch {vt::loopbreak::run $path $cell $net $output} result]} {
            return "error: $result"
        }
        dict set result text [vt::test::slurp $output]
        set written [vt::loopbreak::parse $output]
        dict set result ports [dict get $written [string tolower $cell] ports]
        dict set result elements [vt::loopbreak::flatten $written $cell $output]
        return $result
    } finally {
        file delete -force $folder
    }
}

proc lb_case {name cell net} {
    return [lb_run [file join $::cases $name.spice] $cell $net]
}

# Break the extracted mirror tile under the top cell of a case
proc lb_tile {net} {
    set folder [vt::test::scratch loopbreak]
    set path [file join $folder tile_top.spice]
    try {
        set channel [open $path w]
        puts -nonewline $channel [vt::test::slurp [file join $::fixtures vt_mirror_n_w5_l2_u1x4_r1.spice]]
        puts -nonewline $channel [vt::test::slurp [file join $::cases tile_top.spice]]
        close $channel
        return [lb_run $path top $net]
    } finally {
        file delete -force $folder
    }
}

# The nodes of each element of a result, by name
proc lb_nodes {result} {
    set nodes [dict create]
    foreach item [dict get $result elements] {
        dict set nodes [dict get $item name] [dict get $item nodes]
    }
    return $nodes
}

# The elements of a result whose nodes include one of a list
proc lb_touching {result names} {
    set found {}
    dict for {name nodes} [lb_nodes $result] {
        foreach node $nodes {
            if {[string tolower $node] in [string tolower $names]} {
                lappend found $name
                break
            }
        }
    }
    return [lsort $found]
}

# The elements whose nodes differ between a cell and its broken copy
proc lb_changed {path cell result} {
    set before [dict create]
    foreach item [vt::loopbreak::flatten [vt::loopbreak::parse $path] $cell $path] {
        dict set before [dict get $item name] [dict get $item nodes]
    }
    set after [lb_nodes $result]
    set changed {}
    dict for {name nodes} $before {
        if {![dict exists $after $name]} {
            lappend changed "$name lost"
        } elseif {[dict get $after $name] ne $nodes} {
            lappend changed $name
        }
    }
    if {[dict size $after] != [dict size $before]} {
        lappend changed "[dict size $after] elements, not [dict size $before]"
    }
    return [lsort $changed]
}

# Diode-connected control net
test loopbreak-1.1 {the loads move and the diode and the follower on the net stay whole} -body {
    set result [lb_case diode cmfb CTRL]
    list [lsort [dict get $result moved]] [lsort [dict get $result kept]] [dict get $result gates]
} -result {{XML1 XML2} {XMD XMF} CTRL_gates}

test loopbreak-1.2 {only the load gates change, and the probe nodes are the last two ports} -body {
    set result [lb_case diode cmfb CTRL]
    set nodes [lb_nodes $result]
    list [dict get $result ports] [lb_changed [file join $cases diode.spice] cmfb $result] \
        [dict get $nodes XML1] [dict get $nodes XMD]
} -result {{X1 X2 SUM VDD VSS CTRL_gates CTRL} {XML1 XML2} {X1 CTRL_gates VSS VSS} {CTRL CTRL VSS VSS}}

test loopbreak-1.3 {the capacitors and resistors on the net keep their terminals} -body {
    set result [lb_case diode cmfb CTRL]
    list [lb_touching $result CTRL] [lb_touching $result CTRL_gates]
} -result {{CW XCC XMD XMF XMO XRC} {XML1 XML2}}

test loopbreak-1.4 {the net is matched whatever its case} -body {
    set result [lb_case diode cmfb ctrl]
    list [lsort [dict get $result moved]] [dict get $result gates] [lrange [dict get $result ports] end-1 end]
} -result {{XML1 XML2} ctrl_gates {ctrl_gates ctrl}}

test loopbreak-1.5 {the written file names its generator in its first line} -body {
    string match "* cmfb broken at CTRL, written by tools/loopbreak.tcl from diode.spice" \
        [lindex [split [dict get [lb_case diode cmfb CTRL] text] \n] 0]
} -result 1

test loopbreak-1.6 {a taken gate node name is not reused} -body {
    dict get [lb_case taken cmfb CTRL] gates
} -result CTRL_gates3

# Extracted pieces
test loopbreak-2.1 {a gate on a piece moves and a device with its drain or source on a piece stays} -body {
    set result [lb_case pieces cmfb CTRL]
    list [lsort [dict get $result moved]] [lsort [dict get $result kept]]
} -result {{X0 X2 X4 X5} {X1 X8}}

test loopbreak-2.2 {CTRL_1 and XCTRL__1 are other nets, and the wiring stays as it was} -body {
    set result [lb_case pieces cmfb CTRL]
    set nodes [lb_nodes $result]
    list [lb_changed [file join $cases pieces.spice] cmfb $result] \
        [dict get $nodes X3] [dict get $nodes X6] [dict get $nodes Rw2]
} -result {{X0 X2 X4 X5} {X2 XCTRL__1 VSS VSS} {VDD CTRL_1 CTRL__2 VSS} {CTRL__2 CTRL__3}}

test loopbreak-2.3 {a continuation line is read as part of its card} -body {
    set result [lb_case pieces cmfb CTRL]
    foreach item [dict get $result elements] {
        if {[dict get $item name] eq "X7"} {
            return [lrange [dict get $item tail] end-1 end]
        }
    }
} -result {l=1 nf=1}

# Hierarchy
test loopbreak-3.1 {gates inside instances move and the diode instance stays whole} -body {
    set result [lb_case hierarchy top CTRL]
    list [lsort [dict get $result moved]] [dict get $result kept]
} -result {{X.XS1.XL.XA X.XS2.XL.XA} X.XD.XA}

test loopbreak-3.2 {inner nets and elements of equal names stay apart, and ground stays global} -body {
    set nodes [lb_nodes [lb_case hierarchy top CTRL]]
    list [dict get $nodes X.XS1.XL.XA] [dict get $nodes X.XS2.XL.XA] \
        [dict get $nodes R.XS1.R1] [dict get $nodes R.XS2.R1] [dict size $nodes]
} -result {{XS1.MID CTRL_gates VSS VSS} {XS2.MID CTRL_gates VSS VSS} {XS1.MID 0} {XS2.MID 0} 10}

test loopbreak-3.4 {the pieces of an extracted tile's port are pieces of the net outside} -body {
    set result [lb_tile CTRL]
    set nodes [lb_nodes $result]
    list [llength [dict get $result moved]] [lsort [dict get $result kept]] \
        [lrange [dict get $nodes X.XT2.X1] 0 1] [lrange [dict get $nodes R.XT1.Rw18] 0 1]
} -result {18 {X.XT2.X1 X.XT2.X7} {CTRL__XT2.label1xt1 CTRL__XT2.label3xt5} {CTRL CTRL__XT1.label3xt9}}

test loopbreak-3.5 {the dummies of the tiles, with every terminal on VSS, stay untouched} -body {
    set result [lb_tile CTRL]
    set nodes [lb_nodes $result]
    list [dict get $nodes X.XT1.X4] [dict get $nodes X.XT1.X11]
} -result {{VSS__XT1.label4xt12 VSS__XT1.label4xt10 VSS__XT1.label4xt11 VSS__XT1.label0xt10} {VSS__XT1.label4xt14 VSS__XT1.label4xt13 VSS__XT1.label4xt14 VSS__XT1.label0xt11}}

# The op-amp schematic of record
test loopbreak-4.1 {CMFB1 moves the 16 gates of M3 and M4 and keeps the 8 devices of the diode M13} -body {
    set result [lb_run [file join $root blocks opamp opamp.spice] opamp CMFB1]
    set moved [dict get $result moved]
    set kept [dict get $result kept]
    list [llength $moved] [llength [lsearch -all -glob $moved X.XM3M4.X\[AB\]*]] \
        [llength $kept] [llength [lsearch -all -glob $kept X.XM13.X\[AB\]*]]
} -result {16 16 8 8}

test loopbreak-4.2 {SENSE moves the 8 gates of M15 and keeps Rs on the net} -body {
    set result [lb_run [file join $root blocks opamp opamp.spice] opamp SENSE]
    set moved [dict get $result moved]
    list [llength $moved] [llength [lsearch -all -glob $moved X.XM15M16.XA*]] \
        [dict get $result kept] [lb_touching $result SENSE]
} -result {8 8 {} {X.XRS.XRA2 X.XRS.XRB2}}

# Refusals
test loopbreak-5.1 {a missing net is refused} -body {
    lb_case diode cmfb NOPE
} -result {error: missing: no net 'NOPE' in the cell}

test loopbreak-5.2 {a net whose gates all belong to devices that make it is refused} -body {
    lb_case nogate cmfb CTRL
} -match glob -result {error: nogate: no MOS gate on 'CTRL' *(2 device(s) with a gate on it make the net)}

test loopbreak-5.3 {a net with no MOS gate at all is refused} -body {
    lb_case diode cmfb MID
} -match glob -result {error: nogate: *(0 device(s)*}

test loopbreak-5.4 {a cell that is not defined is refused} -body {
    lb_case diode opamp CTRL
} -match glob -result {error: missing: no subcircuit 'opamp' in *diode.spice'}

test loopbreak-5.5 {a missing netlist is refused} -body {
    lb_case no_such_file cmfb CTRL
} -match glob -result {error: missing: no netlist file *no_such_file.spice'}

test loopbreak-5.6 {a port of the cell is refused} -body {
    lb_case diode cmfb SUM
} -match glob -result {error: port: 'SUM' is a port of the cell*}

foreach {name message} {
    empty {the netlist * is empty}
    comment_only {}
    unclosed {subcircuit 'cmfb' of * has no .ends}
    stray_ends {line 7 of * ends no subcircuit}
    nested {line 5 of * opens a subcircuit inside 'cmfb'}
    wrong_end {line 6 of * ends 'load' inside 'cmfb'}
    after_end {line 8 of * follows .end}
    outside {line 7 of * is outside every subcircuit}
    undefined {line 5 of * places 'vt_pair_n_w5_l8_f8_r2', which is neither*}
    port_count {line 9 of * gives 3 nodes to 'load', which has 4 ports}
    multiplier {line 9 of * gives a multiplier to the subcircuit 'load'}
    mos_nodes {line 5 of * gives 3 nodes to sky130_fd_pr__nfet_g5v0d10v5, not 4}
    unparsed {line 6 of * is not a subcircuit instance or an R, C, V or I element}
    param {line 4 of * is not a subcircuit instance or an R, C, V or I element}
    no_value {line 6 of * is an incomplete element 'RW'}
    inline {line 5 of * holds an inline comment}
    bad_param {line 5 of * splits a parameter at its equals sign}
    continued {line 1 of * continues no card}
    twice {line 7 of * defines subcircuit 'load' a second time}
    recursive {subcircuit 'cmfb' of * places itself}
    clash {the path name 'XL.MID' of * is also a name of the top cell}
} {
    if {$name eq "comment_only"} {
        set expected "error: missing: no subcircuit 'cmfb' in *"
    } else {
        set expected "error: garbled: $message"
    }
    test loopbreak-6.$name "the garbled netlist $name.spice is refused" -body {
        lb_case $name cmfb CTRL
    } -match glob -result $expected
}

test loopbreak-6.1 {a refusal leaves the output as it was and no scratch file behind} -body {
    set folder [vt::test::scratch loopbreak]
    try {
        set output [file join $folder broken.spice]
        set channel [open $output w]
        puts $channel "old"
        close $channel
        set status [catch {vt::loopbreak::run [file join $cases port_count.spice] cmfb CTRL $output}]
        list $status [vt::test::slurp $output] [vt::test::contents $folder]
    } finally {
        file delete -force $folder
    }
} -result [list 1 "old\n" broken.spice]

test loopbreak-6.2 {an output in a missing folder is refused} -body {
    catch {vt::loopbreak::run [file join $cases diode.spice] cmfb CTRL /nonexistent/broken.spice} message
    set message
} -match glob -result {missing: no folder */nonexistent* for the output}

# Command line
proc lb_command {args} {
    set folder [vt::test::scratch loopbreak]
    try {
        set result [vt::test::run [info nameofexecutable] [file join $::root tools loopbreak.tcl] \
            {*}[string map [list @out [file join $folder broken.spice]] $args]]
        dict set result written [file exists [file join $folder broken.spice]]
        return $result
    } finally {
        file delete -force $folder
    }
}

test loopbreak-7.1 {the command writes the cell and exits 0} -body {
    set result [lb_command [file join $cases diode.spice] cmfb CTRL @out]
    list [dict get $result status] [dict get $result written] [dict get $result stderr] \
        [string match "loopbreak: cmfb at CTRL: 2 gate(s) moved to CTRL_gates, 2 device(s) kept whole, wrote *" \
            [string trim [dict get $result stdout]]]
} -result {0 1 {} 1}

foreach {label arguments word} {
    missing {diode.spice cmfb NOPE} missing
    nogate {nogate.spice cmfb CTRL} nogate
    garbled {unclosed.spice cmfb CTRL} garbled
    cell {diode.spice opamp CTRL} missing
} {
    test loopbreak-7.2.$label "the command exits 1 with a message that starts with $word:" -body {
        lassign $arguments file cell net
        set result [lb_command [file join $cases $file] $cell $net @out]
        list [dict get $result status] [dict get $result written] [dict get $result stdout] \
            [regexp "^$word: " [dict get $result stderr]]
    } -result {1 0 {} 1}
}

test loopbreak-7.3 {the command with three arguments prints its usage and exits 1} -body {
    set result [lb_command [file join $cases diode.spice] cmfb CTRL]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -result {1 {usage: tclsh tools/loopbreak.tcl NETLIST CELL NET OUTPUT}}

cleanupTests
