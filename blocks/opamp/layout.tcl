# Op-amp layout

namespace eval layout {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]

    # Rows from the top (VDD) down, each a list of instances left to right;
    # the instance marked with + is centred on the axis
    variable rows {
        {+XTAIL}
        {+XBIAS}
        {+XM7M8}
        {+XM1M2}
        {XM11M12 +XM9M10 XM13}
        {+XM3M4}
        {+XM5M6}
        {+XM15M16 XM17M18}
        {XRS +XRZ}
        {+XCC}
    }

    # Ring-to-ring gap between neighbours and between rows
    variable gap 4.0
    # Wiring channel between the rows, above the row of that index
    variable channels {4 4 4 4 4 4 4 4 4 6}
    # Clearance from the outermost cell to the op-amp's ring
    variable ring_clearance 3.0

    # Drawn primitives: ID -> {cell entry box devices}, boxes in cell microns
    variable cells [dict create]
    # Placed instances: ID -> {cell x y}, the cell origin in op-amp microns
    variable placed [dict create]
    # Block-level shapes for the spacing check: {layer net x1 y1 x2 y2}
    variable shapes {}
}

# Stop with a message
proc layout::fail {message} {
    return -code error -errorcode {LAYOUT} $message
}

# Round to the 5 nm grid
proc layout::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Union of the leaf device instances of a saved cell, in microns
#
# Read from the cell's .mag file: the units and dummies of a MOS row, the
# capacitor units and the resistor segments, leaving out the ring pieces.
proc layout::device_box {cell} {
    if {![file isfile $cell.mag]} {
        fail "no layout $cell.mag"
    }
    set channel [open $cell.mag]
    set text [read $channel]
    close $channel
    set box {}
    set child ""

    # A file without magscale is written in lambda, 0.01 um
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    foreach line [split $text \n] {
        if {[regexp {^use (\S+)} $line -> child]} {
            set transform ""
            continue
        }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
            continue
        }
        if {$child ne "" && [regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$transform eq ""} {
                fail "cell $cell: the use of $child has no transform"
            }
            if {![string match vt_?tap_* $child]} {
                lassign $transform a b c d e f
                set xs {}
                set ys {}
                foreach {x y} [list $x1 $y1 $x2 $y2] {
                    lappend xs [expr {$a * $x + $b * $y + $c}]
                    lappend ys [expr {$d * $x + $e * $y + $f}]
                }
                set piece [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                set box [expr {$box eq "" ? $piece : [list \
                    [expr {min([lindex $box 0], [lindex $piece 0])}] \
                    [expr {min([lindex $box 1], [lindex $piece 1])}] \
                    [expr {max([lindex $box 2], [lindex $piece 2])}] \
                    [expr {max([lindex $box 3], [lindex $piece 3])}]]}]
            }
            set child ""
        }
    }
    if {$box eq ""} {
        fail "cell $cell holds no device instance"
    }
    return [lmap value $box {expr {$value * $scale}}]
}

# Bounding box of a drawn cell in microns
proc layout::cell_box {cell} {
    load $cell
    select top cell
    snap internal
    set box [box values]
    return [lmap value $box {expr {$value * $vt::grid}}]
}

# Draw every primitive of the schematic and record its extent
proc layout::draw_primitives {sizes kit} {
    set result [dict create]
    foreach item $schematic::instances {
        lassign $item id entry
        set placement [schematic::placement $sizes $entry]
        set cell [vt::draw $placement]
        dict set result $id [dict create cell $cell entry $entry \
            box [cell_box $cell] devices [device_box $cell]]
        puts "layout: drew $id as $cell"
    }
    return $result
}

# Place one instance with its cell origin at x y and name it
proc layout::place {id cell x y} {
    variable placed
    snap internal
    set ix [vt::iu $x]
    set iy [vt::iu $y]
    box $ix $iy $ix $iy
    getcell $cell child 0 0 parent $ix $iy
    identify $id
    dict set placed $id [dict create cell $cell x $x y $y]
}

# Extent of a placed instance in op-amp microns
proc layout::extent {id} {
    variable placed
    variable cells
    lassign [dict get $cells $id box] x1 y1 x2 y2
    set x [dict get $placed $id x]
    set y [dict get $placed $id y]
    return [list [grid [expr {$x1 + $x}]] [grid [expr {$y1 + $y}]] \
        [grid [expr {$x2 + $x}]] [grid [expr {$y2 + $y}]]]
}

# Connection shapes of one port of a placed instance, in op-amp microns
proc layout::pins {id port} {
    variable placed
    set cell [dict get $placed $id cell]
    set x [dict get $placed $id x]
    set y [dict get $placed $id y]
    set result {}
    foreach shape [vt::anchor::get $cell $port] {
        lassign $shape layer x1 y1 x2 y2
        lappend result [list $layer [grid [expr {$x1 + $x}]] [grid [expr {$y1 + $y}]] \
            [grid [expr {$x2 + $x}]] [grid [expr {$y2 + $y}]]]
    }
    return $result
}

# Bus centres of one port of a placed instance
proc layout::bus_ys {id port} {
    set result {}
    foreach shape [pins $id $port] {
        lassign $shape layer x1 y1 x2 y2
        lappend result [grid [expr {($y1 + $y2) / 2.0}]]
    }
    return [lsort -real $result]
}

# Horizontal extent of one port's first shape
proc layout::bus_span {id port} {
    lassign [lindex [pins $id $port] 0] layer x1 y1 x2 y2
    return [list $x1 $x2]
}

# Paint one block-level rectangle and record it for the spacing check
proc layout::paint {layer net x1 y1 x2 y2} {
    variable shapes
    set box [list [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]]
    vt::rect $layer {*}$box
    lappend shapes [list $layer $net {*}$box]
}

# Vertical metal3 wire of width w centred on x
proc layout::vwire {net x y1 y2 {w 0.5} {layer m3}} {
    set half [expr {$w / 2.0}]
    paint $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Horizontal metal4 wire of width w centred on y
proc layout::hwire {net y x1 x2 {w 0.5} {layer m4}} {
    set half [expr {$w / 2.0}]
    paint $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Via2 centred on a metal2 bus at x y, as long along the bus as the wire above
proc layout::via2 {net x y {w 0.5}} {
    set half [expr {max(0.14, $w / 2.0 - 0.1)}]
    vt::rect via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
    set pad [expr {max($w / 2.0, $half + 0.04)}]
    paint m3 $net [expr {$x - $pad}] [expr {$y - 0.25}] [expr {$x + $pad}] [expr {$y + 0.25}]
}

# Via3 array over a w by w crossing of metal3 and metal4
proc layout::via3 {net x y {w 0.5}} {
    set half [expr {max(0.16, $w / 2.0 - 0.1)}]
    vt::rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set pad [expr {max($w / 2.0, $half + 0.06)}]
    paint m3 $net [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint m4 $net [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# Via1 and via2 stacked on a metal1 ring side at x y
proc layout::ring_via {net x y} {
    vt::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint m2 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    vt::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Centre line of one side of an instance's ring
proc layout::ring_y {id side} {
    set ys {}
    foreach shape [pins $id B] {
        lassign $shape layer x1 y1 x2 y2
        if {$x2 - $x1 > $y2 - $y1} {
            lappend ys [grid [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set ys [lsort -real $ys]
    return [expr {$side eq "top" ? [lindex $ys end] : [lindex $ys 0]}]
}

# True where every bus of a port runs under the whole via2 of a w wide wire at x
proc layout::reaches {id port x {w 0.5}} {
    set half [expr {max(0.14, $w / 2.0 - 0.1)}]
    set shapes [pins $id $port]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} {
            return 0
        }
    }
    return [expr {[llength $shapes] > 0}]
}

# Nearest x to the one given where every bus of a port runs under the
# whole via2 of a w wide wire, logged when it moves
proc layout::within {id port x {w 0.5}} {
    set half [expr {max(0.14, $w / 2.0 - 0.1)}]
    set low -1e9
    set high 1e9
    foreach shape [pins $id $port] {
        lassign $shape layer x1 y1 x2 y2
        set low [expr {max($low, $x1 + $half)}]
        set high [expr {min($high, $x2 - $half)}]
    }
    if {$low > $high} {
        fail "$id $port: its buses share no x for a via"
    }
    set moved [grid [expr {min(max($x, $low), $high)}]]
    if {$moved != $x} {
        puts "layout: $id $port does not reach x = $x um, its wire moves to x = $moved um"
    }
    return $moved
}

# Tap every bus of a port at x and run metal3 from them to y
#
# The wire covers the buses and y, so one call joins the rows of a
# two-row primitive and brings the net to a metal4 run at y.
#
# A bus that does not reach x under the whole via is an error, so that a
# change of size that shortens a bus stops the layout instead of leaving
# a via on nothing.
proc layout::drop {id port net x {y ""} {w 0.5}} {
    set half [expr {max(0.14, $w / 2.0 - 0.1)}]
    set ys {}
    foreach shape [pins $id $port] {
        lassign $shape layer x1 y1 x2 y2
        if {$x - $half < $x1 - 1e-6 || $x + $half > $x2 + 1e-6} {
            fail "$id $port: the bus at y = [grid [expr {($y1 + $y2) / 2.0}]] um runs\
                from x = $x1 to $x2 um and does not reach the via to $net at x = $x um"
        }
        lappend ys [grid [expr {($y1 + $y2) / 2.0}]]
    }
    if {![llength $ys]} {
        fail "$id $port: no bus to drop $net from"
    }
    set ys [lsort -real $ys]
    foreach bus $ys {
        via2 $net $x $bus $w
    }
    if {$y ne ""} {
        lappend ys $y
    }
    vwire $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
    return $ys
}

# Refuse block-level shapes of different nets closer than the metal spacing
proc layout::check_spacing {} {
    variable shapes
    set rules {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set found {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
        if {![dict exists $rules $layer]} {
            fail "no spacing rule for $layer, drawn for $net"
        }
        set space [dict get $rules $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_layer other bx1 by1 bx2 by2
            if {$other_layer ne $layer || $other eq $net} {
                continue
            }
            if {$bx1 < $ax2 + $space - 1e-6 && $ax1 < $bx2 + $space - 1e-6
                    && $by1 < $ay2 + $space - 1e-6 && $ay1 < $by2 + $space - 1e-6} {
                lappend found "$layer of $net at ($ax1 $ay1 $ax2 $ay2) and $other at\
                    ($bx1 $by1 $bx2 $by2) are closer than $space um"
            }
        }
    }
    if {[llength $found]} {
        fail "wiring conflicts:\n[join $found \n]"
    }
}

# Top or bottom edge, or horizontal centre, of a placed instance
proc layout::top {id} {
    return [lindex [extent $id] 3]
}
proc layout::bottom {id} {
    return [lindex [extent $id] 1]
}
proc layout::middle {id} {
    lassign [extent $id] x1 y1 x2 y2
    return [grid [expr {($y1 + $y2) / 2.0}]]
}

# Via1 and via2 on a ring side where a metal3 wire crosses it
#
# The ring side must run under the whole via pad at x.
proc layout::ring_taps {id net x {sides {top bottom}}} {
    lassign [extent $id] x1 - x2
    if {$x - 0.25 < $x1 - 1e-6 || $x + 0.25 > $x2 + 1e-6} {
        fail "$id: its ring runs from x = $x1 to $x2 um and does not reach the tap to $net at x = $x um"
    }
    foreach side $sides {
        ring_via $net $x [ring_y $id $side]
    }
}

# Wire every net between the placed primitives
#
# Metal3 runs vertically and metal4 horizontally, except where noted. The
# P side of each differential path lies left of the axis and the N side
# right of it, at mirrored x.
proc layout::route {} {
    variable wiring
    set wiring [dict create]

    # Supply: a rail over the tail for the tail and the first-stage CMFB
    # mirror, and a rail over the sources for the output branches
    #
    # The two rails meet only at the VDD pin, so that the 1.2 mA of the
    # output branches drops no voltage on the wiring that feeds the tail.
    # Shared supply wiring between the stages closes a parasitic loop around
    # the first stage, which turned the first-stage CMFB loop's return ratio
    # negative below 100 kHz in the RC-extracted op-amp.
    set vdd_y [grid [expr {[top XTAIL] + 2.0}]]
    set source_rail [grid [expr {([bottom XBIAS] + [top XM7M8]) / 2.0}]]
    #
    # A size other than the one of record can shorten the source buses of
    # the tail or of M7, M8. A stub goes only where every bus of the port
    # reaches, each port keeps at least two, and the log names each stub
    # left out.
    set stubs [dict create XTAIL 0 XM7M8 0]
    foreach x {-36 -28 -18 -4 4 18 28 36} {
        foreach {id y sides} [list XTAIL $vdd_y {top bottom} XM7M8 $source_rail top] {
            if {![reaches $id S $x 1.0]} {
                puts "layout: $id S does not reach x = $x um, no VDD stub there"
                continue
            }
            drop $id S VDD $x $y 1.0
            ring_taps $id VDD $x $sides
            via3 VDD $x $y 1.0
            dict incr stubs $id
        }
    }
    dict for {id count} $stubs {
        if {$count < 2} {
            fail "$id S: only $count VDD stubs reach its source buses"
        }
    }
    set x_vdd_cmfb [grid [expr {[lindex [extent XM7M8] 0] - 2.0}]]
    drop XM11M12 S VDD $x_vdd_cmfb $vdd_y 1.0
    if {[reaches XTAIL S $x_vdd_cmfb 1.0]} {
        drop XTAIL S VDD $x_vdd_cmfb $vdd_y 1.0
        ring_taps XTAIL VDD $x_vdd_cmfb
    } else {
        puts "layout: XTAIL S does not reach x = $x_vdd_cmfb um, the VDD wire of M11, M12 passes it"
    }
    ring_taps XM11M12 VDD $x_vdd_cmfb top
    via3 VDD $x_vdd_cmfb $vdd_y 1.0
    lassign [extent XTAIL] x1 - x2
    hwire VDD $vdd_y $x_vdd_cmfb $x2 2.0
    hwire VDD $source_rail -36 36 2.0
    dict set wiring VDD_quiet $vdd_y
    dict set wiring VDD $source_rail

    # Tail current into the input pair's source and well
    foreach x {-12 12} {
        drop XTAIL DB TAIL $x
        drop XM1M2 S TAIL $x [lindex [bus_ys XTAIL DB] end] 1.0
        ring_taps XM1M2 TAIL $x top
    }

    # Second tail into the second-stage common-mode pair
    #
    # This wire and the tail's bias below run near the middle of the tail,
    # where a tail with fewer units (the shrunk_tail_mirror fault) still
    # has its buses.
    set x_tail2 [within XTAIL DC -26]
    set tail2_y [grid [expr {[top XM15M16] + 1.0}]]
    drop XTAIL DC TAIL2 $x_tail2
    vwire TAIL2 $x_tail2 [lindex [bus_ys XTAIL DC] end] $tail2_y
    via3 TAIL2 $x_tail2 $tail2_y
    hwire TAIL2 $tail2_y $x_tail2 -9.5
    via3 TAIL2 -9.5 $tail2_y
    drop XM15M16 S TAIL2 -9.5 $tail2_y
    ring_taps XM15M16 TAIL2 -9.5 top

    # Bias of the tail mirror from the bias mirror
    set x_vbp [within XTAIL G -32]
    drop XTAIL G VBP $x_vbp
    drop XTAIL DA VBP $x_vbp
    drop XBIAS DB VBP $x_vbp [lindex [bus_ys XTAIL G] end]

    # Second-stage common-mode control into the source diode
    set cmfb2_y [lindex [bus_ys XM17M18 DB] 0]
    drop XBIAS DC CMFB2 44
    drop XM7M8 G CMFB2 44 [lindex [bus_ys XBIAS DC] 0]
    drop XM7M8 DA CMFB2 44 [lindex [bus_ys XBIAS DC] 0]
    vwire CMFB2 44 [lindex [bus_ys XM7M8 DA] 0] $cmfb2_y
    drop XM17M18 DB CMFB2 30 $cmfb2_y
    via3 CMFB2 44 $cmfb2_y
    via3 CMFB2 30 $cmfb2_y
    hwire CMFB2 $cmfb2_y 30 44
    dict set wiring CMFB2 [list 44 [middle XM3M4]]

    # Outputs: collectors under the sources and over the drivers
    set source_y [grid [expr {[bottom XM7M8] - 2.0}]]
    set driver_y [grid [expr {[lindex [bus_ys XM5M6 GA] end] + 2.0}]]
    set low_y [grid [expr {[top XRZ] - 6.0}]]
    set gap_x [grid [expr {[lindex [extent XRZ] 0] - $layout::gap / 2.0}]]
    foreach {net sign source driver} {OUTP -1 DB DA OUTN 1 DC DB} {
        set trunk [expr {$sign * -$gap_x}]
        foreach x {40 32 14 7} {
            drop XM7M8 $source $net [expr {$sign * $x}] $source_y 1.0
            via3 $net [expr {$sign * $x}] $source_y 1.0
        }
        foreach x {40 31 14} {
            drop XM5M6 $driver $net [expr {$sign * $x}] $driver_y 1.0
            via3 $net [expr {$sign * $x}] $driver_y 1.0
        }
        drop XM7M8 $source $net $trunk $source_y 2.0
        drop XM5M6 $driver $net $trunk $driver_y 2.0
        vwire $net $trunk $source_y $driver_y 2.0
        via3 $net $trunk $source_y 2.0
        via3 $net $trunk $driver_y 2.0
        hwire $net $source_y [expr {$sign * 40}] [expr {$sign * 7}] 1.0
        hwire $net $driver_y [expr {$sign * 40}] [expr {$sign * 14}] 1.0
        dict set wiring ${net}_port $driver_y
        dict set wiring ${net}_end [expr {$sign * 40}]
    }

    # Output trunks down to the sense network and the Miller capacitors
    #
    # OUTP changes to metal4 between the sense resistors and Rz, so that it
    # can cross the OUTN run under the resistors.
    set channel [expr {[top XCC] + 2.0}]
    set outp_y [grid $channel]
    set outn_y [grid [expr {$channel + 2.0}]]
    set z1_y [grid [expr {$channel + 4.0}]]
    set z2_y [grid [expr {$channel + 5.5}]]
    vwire OUTP $gap_x [lindex [bus_ys XM5M6 DA] 0] $low_y 2.0
    via3 OUTP $gap_x $low_y 2.0
    vwire OUTP $gap_x $low_y $outp_y 2.0 m4
    via3 OUTP $gap_x $outp_y 2.0
    vwire OUTN [expr {-$gap_x}] [lindex [bus_ys XM5M6 DB] 0] $outn_y 2.0

    # Sense resistors, pads at their foot
    lassign [bus_span XRS RA_P] a b
    set x_rap [grid [expr {($a + $b) / 2.0}]]
    lassign [bus_span XRS RB_P] a b
    set x_rbp [grid [expr {($a + $b) / 2.0}]]
    drop XRS RA_P OUTP $x_rap $outp_y
    drop XRS RB_P OUTN $x_rbp $outn_y

    # Miller capacitors, bottom-plate straps extended up on metal2
    set ends [dict create OUTP [list $x_rap $gap_x] OUTN [list $x_rbp [expr {-$gap_x}]]]
    foreach {net port net_y} [list OUTP CAB $outp_y OUTN CBB $outn_y] {
        lassign [lindex [pins XCC $port] 0] - a - b y_strap
        paint m2 $net $a $y_strap $b [expr {$net_y + 0.25}]
        set x [grid [expr {($a + $b) / 2.0}]]
        via2 $net $x $net_y 1.0
        dict lappend ends $net $x
    }

    # Each output's run from its sense resistor past its trunk and its strap
    foreach {net net_y} [list OUTP $outp_y OUTN $outn_y] {
        set xs [dict get $ends $net]
        hwire $net $net_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 1.0 m3
    }
    dict set wiring OUTP [list [expr {$gap_x}] [middle XM3M4]]
    dict set wiring OUTN [list [expr {-$gap_x}] [middle XM3M4]]

    # Zero resistors to the Miller capacitors' top-plate straps
    foreach {net port cap net_y} [list Z1 RA_P CAT $z1_y Z2 RB_P CBT $z2_y] {
        lassign [bus_span XRZ $port] a b
        set x_pad [grid [expr {($a + $b) / 2.0}]]
        lassign [lindex [pins XCC $cap] 0] - a - b y_strap
        set x_strap [grid [expr {($a + $b) / 2.0}]]
        drop XRZ $port $net $x_pad $net_y
        via3 $net $x_pad $net_y
        hwire $net $net_y $x_pad $x_strap 1.0
        vwire $net $x_strap $net_y $y_strap 1.0 m4
    }

    # First-stage outputs, straight down the axis to Rz
    set jog_y [grid [expr {[bottom XM15M16] - 2.0}]]
    foreach {net sign pair load driver sense} {X1 -1 DA DA GA GA X2 1 DB DB GB GB} {
        set x [expr {$sign * 4.5}]
        drop XM1M2 $pair $net $x
        drop XM9M10 $sense $net $x [lindex [bus_ys XM1M2 $pair] 0]
        drop XM3M4 $load $net $x [lindex [bus_ys XM9M10 $sense] 0]
        drop XM5M6 $driver $net $x [lindex [bus_ys XM3M4 $load] 0]
    }
    lassign [bus_span XRZ RA_N] a b
    set x_ran [grid [expr {($a + $b) / 2.0}]]
    vwire X1 -4.5 [lindex [bus_ys XM5M6 GA] 0] $jog_y
    via3 X1 -4.5 $jog_y
    hwire X1 $jog_y -4.5 $x_ran
    via3 X1 $x_ran $jog_y
    drop XRZ RA_N X1 $x_ran $jog_y
    drop XRZ RB_N X2 4.5 [lindex [bus_ys XM5M6 GB] 0]
    dict set wiring X1 [list -4.5 [middle XM3M4]]
    dict set wiring X2 [list 4.5 [middle XM3M4]]

    # Inputs out to both sides
    set input_y [middle XM1M2]
    lassign [extent XTAIL] left - right
    drop XM1M2 GA INP -8 $input_y
    drop XM1M2 GB INN 8 $input_y
    via3 INP -8 $input_y
    via3 INN 8 $input_y
    hwire INP $input_y -8 $left
    hwire INN $input_y 8 $right
    dict set wiring INP [list $left $input_y]
    dict set wiring INN [list $right $input_y]

    # First-stage common-mode sense into its mirror
    set sum_y [grid [expr {[top XM9M10] + 2.0}]]
    drop XM9M10 DA SUM1 0 $sum_y
    drop XM9M10 DB SUM1 0 $sum_y
    drop XM11M12 DA SUM1 -18 $sum_y
    drop XM11M12 G SUM1 -18 $sum_y
    via3 SUM1 0 $sum_y
    via3 SUM1 -18 $sum_y
    hwire SUM1 $sum_y -18 0

    # First-stage common-mode control to the loads and M13
    set cmfb1_y [grid [expr {([bottom XM11M12] + [top XM3M4]) / 2.0}]]
    drop XM11M12 DB CMFB1 -30 $cmfb1_y
    foreach port {DA DB GA GB} {
        drop XM13 $port CMFB1 30 $cmfb1_y
    }
    drop XM3M4 GA CMFB1 -20 $cmfb1_y
    drop XM3M4 GB CMFB1 20 $cmfb1_y
    foreach x {-30 -20 20 30} {
        via3 CMFB1 $x $cmfb1_y
    }
    hwire CMFB1 $cmfb1_y -30 30
    dict set wiring CMFB1 [list 30 $cmfb1_y]

    # Second-stage common-mode pair, mirror and reference
    set mirror_y [lindex [bus_ys XM15M16 DA] 0]
    drop XM15M16 DA MIR2 9.5 $mirror_y
    drop XM17M18 DA MIR2 26 $mirror_y
    drop XM17M18 G MIR2 26 $mirror_y
    via3 MIR2 9.5 $mirror_y
    via3 MIR2 26 $mirror_y
    hwire MIR2 $mirror_y 9.5 26

    set vocm_y [lindex [bus_ys XM15M16 GB] 0]
    drop XM15M16 GB VOCM -7 $vocm_y
    via3 VOCM -7 $vocm_y
    hwire VOCM $vocm_y -7 $left
    dict set wiring VOCM [list $left $vocm_y]

    set iref_y [grid [expr {[bottom XBIAS] + 1.0}]]
    drop XBIAS DA IREF -30 $iref_y
    drop XBIAS G IREF -30 $iref_y
    via3 IREF -30 $iref_y
    hwire IREF $iref_y -30 $left
    dict set wiring IREF [list $left $iref_y]

    # Sense node: Rs pads and the CMFB pair's gate
    set sense_y [grid [expr {[top XRS] + 2.0}]]
    drop XM15M16 GA SENSE 7 $sense_y
    via3 SENSE 7 $sense_y
    lassign [bus_span XRS RB_N] a b
    set x_rbn [grid [expr {($a + $b) / 2.0}]]
    lassign [bus_span XRS RA_N] a b
    set x_ran [grid [expr {($a + $b) / 2.0}]]
    set pad_y [lindex [bus_ys XRS RA_N] 0]
    via2 SENSE $x_rbn $pad_y
    via2 SENSE $x_ran $pad_y
    hwire SENSE $pad_y $x_rbn $x_ran 0.5 m3
    set x_sense [grid [expr {($x_rbn + $x_ran) / 2.0}]]
    vwire SENSE $x_sense $pad_y $sense_y
    via3 SENSE $x_sense $sense_y
    hwire SENSE $sense_y $x_sense 7
    dict set wiring SENSE [list $x_sense $sense_y]

    # Ground: the drivers' rail, the second-stage CMFB rail, and apart from
    # both two rails for the first stage that meet them only at the VSS pin:
    # one for the loads M3, M4 and one for the sense pair M9, M10 with the
    # diode M13
    #
    # The loads' rail carries no other current. A current of M13 or M9, M10
    # on wiring shared with the loads' sources moves those sources, which
    # closes a loop around the first-stage CMFB that bypasses the loads'
    # gates: through 3 mV of ground shift for each volt on CMFB1 in the
    # RC-extracted op-amp it had a gain of about 1.6, and it turned the
    # CMFB loop's measured return ratio negative at low frequency.
    set quiet_y [middle XM3M4]
    set sense_rail [middle XM9M10]
    set driver_rail [grid [expr {[lindex [bus_ys XM5M6 GA] 0] + 1.0}]]
    set cmfb2_rail [grid [expr {([bottom XM5M6] + [top XM15M16]) / 2.0 + 1.0}]]
    foreach x {-2.25 2.25} {
        drop XM9M10 S VSS $x $sense_rail
        vwire VSS $x [ring_y XM9M10 bottom] $sense_rail
        ring_taps XM9M10 VSS $x bottom
        via3 VSS $x $sense_rail

        drop XM3M4 S VSS $x $quiet_y
        vwire VSS $x [ring_y XM3M4 top] [ring_y XM3M4 bottom]
        ring_taps XM3M4 VSS $x
        via3 VSS $x $quiet_y

        drop XM15M16 DB VSS $x $cmfb2_rail
        vwire VSS $x [lindex [bus_ys XM15M16 DB] 0] [ring_y XRZ top]
        ring_taps XRZ VSS $x top
        via3 VSS $x $cmfb2_rail
    }
    foreach x {-35.5 -18 -9 9 18 35.5} {
        drop XM5M6 S VSS $x $driver_rail 1.0
        ring_taps XM5M6 VSS $x
        via3 VSS $x $driver_rail 1.0
    }
    drop XM13 S VSS 52 $sense_rail
    vwire VSS 52 [ring_y XM13 bottom] $sense_rail
    ring_taps XM13 VSS 52 bottom
    via3 VSS 52 $sense_rail
    drop XM17M18 S VSS 34 $cmfb2_rail
    ring_taps XM17M18 VSS 34 top
    via3 VSS 34 $cmfb2_rail

    # Ground of the bias mirror under the tail, out to the ring sides
    set bias_y [lindex [bus_ys XBIAS S] 0]
    foreach x {-40 40} {
        drop XBIAS S VSS $x $bias_y
        via3 VSS $x $bias_y
    }
    dict set wiring VSS [list $driver_rail $cmfb2_rail]
    dict set wiring VSS_quiet [list $quiet_y 2.25 $sense_rail 52]
    dict set wiring bias_VSS $bias_y
}

# Position of a port in the schematic's port order, from 1
proc layout::port_index {net} {
    return [expr {[lsearch -exact $schematic::ports $net] + 1}]
}

# Direction and use of each port, which the LEF gives its pin
namespace eval layout {
    variable port_kinds {
        INP {input analog} INN {input analog} OUTP {output analog} OUTN {output analog}
        VOCM {input analog} IREF {input analog} VDD {inout power} VSS {inout ground}
    }
}

# Paint and label one port of the op-amp, in the schematic's port order,
# with its direction and use
proc layout::port_pin {net layer x1 y1 x2 y2} {
    variable port_kinds
    if {![dict exists $port_kinds $net]} {
        error "layout: no direction and use for port $net"
    }
    vt::pin $net $layer $x1 $y1 $x2 $y2 [port_index $net]
    lassign [dict get $port_kinds $net] direction use
    port class $direction
    port use $use
}

# Close a ring around everything and label the ports and probed nets
proc layout::finish {} {
    variable placed
    variable shapes
    variable wiring
    variable ring_clearance

    # Symmetric inner box around the instances and the wiring
    set boxes {}
    foreach id [dict keys $placed] {
        lappend boxes [extent $id]
    }
    foreach shape $shapes {
        lappend boxes [lrange $shape 2 end]
    }
    set half 0.0
    set low 0.0
    set high -1e9
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set half [expr {max($half, -$x1, $x2)}]
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    set half [grid [expr {$half + $ring_clearance}]]
    set inner [list [expr {-$half}] [grid [expr {$low - $ring_clearance}]] \
        $half [grid [expr {$high + $ring_clearance}]]]
    set outer [vt::ring::draw p {*}$inner]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set left [grid [expr {($ix1 + $ox1) / 2.0}]]
    set right [grid [expr {($ix2 + $ox2) / 2.0}]]

    # Ground rails into both ring sides
    #
    # A wire ends where the via pads on the ring side end, so that nothing
    # stands out of the ring but those pads, on both sides alike.
    foreach y [dict get $wiring VSS] {
        hwire VSS $y [expr {$left + 0.75}] [expr {$right - 0.75}] 2.0
        foreach x [list $left $right] {
            ring_via VSS $x $y
            via3 VSS $x $y
        }
    }

    # Bias mirror's sources out to both ring sides
    set y [dict get $wiring bias_VSS]
    hwire VSS $y $left -40
    hwire VSS $y 40 $right
    foreach x [list $left $right] {
        ring_via VSS $x $y
        via3 VSS $x $y
    }

    # Rings of the bias mirror and the passive arrays tied to the ring on metal1
    foreach {id sides} {XBIAS {left right} XRS left XCC {left right}} {
        lassign [extent $id] x1 - x2
        set y [middle $id]
        foreach side $sides {
            if {$side eq "left"} {
                paint m1 VSS $ix1 [expr {$y - 0.5}] [expr {$x1 + 0.41}] [expr {$y + 0.5}]
            } else {
                paint m1 VSS [expr {$x2 - 0.41}] [expr {$y - 0.5}] $ix2 [expr {$y + 0.5}]
            }
        }
    }

    # Side ports out to the ring's outer edge on metal4
    foreach net {INP VOCM IREF} {
        lassign [dict get $wiring $net] x y
        hwire $net $y [expr {$ox1 + 0.25}] $x
        port_pin $net m4 $ox1 [expr {$y - 0.25}] [expr {$ox1 + 0.5}] [expr {$y + 0.25}]
    }
    lassign [dict get $wiring INN] x y
    hwire INN $y $x [expr {$ox2 - 0.25}]
    port_pin INN m4 [expr {$ox2 - 0.5}] [expr {$y - 0.25}] $ox2 [expr {$y + 0.25}]
    foreach {net edge} [list OUTP $ox1 OUTN $ox2] {
        set y [dict get $wiring ${net}_port]
        set x [dict get $wiring ${net}_end]
        set inside [expr {$edge < 0 ? $edge + 1.0 : $edge - 1.0}]
        hwire $net $y [expr {($edge + $inside) / 2.0}] $x 1.0
        port_pin $net m4 [expr {min($edge, $inside)}] [expr {$y - 0.5}] \
            [expr {max($edge, $inside)}] [expr {$y + 0.5}]
    }
    # Supply pins, where the quiet rails of the first stage and the tail
    # join the rails of the output branches
    set junction [grid [expr {$ix1 + 1.5}]]
    set y [dict get $wiring VDD]
    set quiet [dict get $wiring VDD_quiet]
    hwire VDD $y [expr {$ox1 + 1.0}] -36 2.0
    hwire VDD $quiet $junction -50 2.0
    vwire VDD $junction $quiet $y 1.0
    via3 VDD $junction $quiet 1.0
    via3 VDD $junction $y 1.0
    port_pin VDD m4 $ox1 [expr {$y - 1.0}] [expr {$ox1 + 2.0}] [expr {$y + 1.0}]
    set y [lindex [dict get $wiring VSS] 0]
    foreach {quiet end} [dict get $wiring VSS_quiet] offset {0.0 1.5} {
        set x [expr {$junction + $offset}]
        hwire VSS $quiet $x $end 2.0
        vwire VSS $x $quiet $y 1.0
        via3 VSS $x $quiet 1.0
        via3 VSS $x $y 1.0
    }
    port_pin VSS m4 $ox1 [expr {$y - 1.0}] [expr {$ox1 + 2.0}] [expr {$y + 1.0}]

    # Probed inner nets, labelled where their wires pass
    foreach {net layer} {X1 m3 X2 m3 CMFB1 m4 CMFB2 m3 SENSE m4} {
        lassign [dict get $wiring $net] x y
        vt::pin $net $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    return $outer
}

# Lay out the rows from the top down, the axis at x = 0
proc layout::floorplan {cells} {
    variable rows
    variable gap
    variable channels
    variable placed
    set top 0.0
    set index 0
    foreach row $rows {
        set top [expr {$top - [lindex $channels $index]}]

        # origin of the axis cell, its device centre on x = 0
        set axis ""
        foreach name $row {
            if {[string index $name 0] eq "+"} {
                set axis [string range $name 1 end]
            }
        }
        set names [lmap name $row {string trimleft $name +}]
        set centre [lsearch $names $axis]
        set height 0.0
        foreach id $names {
            lassign [dict get $cells $id box] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set xs [dict create]
        lassign [dict get $cells $axis devices] d1 - d2
        dict set xs $axis [grid [expr {-($d1 + $d2) / 2.0}]]

        # neighbours outwards from the axis cell, ring to ring
        lassign [dict get $cells $axis box] x1 - x2
        set left [expr {[dict get $xs $axis] + $x1}]
        set right [expr {[dict get $xs $axis] + $x2}]
        foreach id [lreverse [lrange $names 0 [expr {$centre - 1}]]] {
            lassign [dict get $cells $id box] x1 - x2
            dict set xs $id [grid [expr {$left - $gap - $x2}]]
            set left [expr {[dict get $xs $id] + $x1}]
        }
        foreach id [lrange $names [expr {$centre + 1}] end] {
            lassign [dict get $cells $id box] x1 - x2
            dict set xs $id [grid [expr {$right + $gap - $x1}]]
            set right [expr {[dict get $xs $id] + $x2}]
        }

        # tops aligned on the row's top
        foreach id $names {
            lassign [dict get $cells $id box] - - - y2
            place $id [dict get $cells $id cell] [dict get $xs $id] [grid [expr {$top - $y2}]]
        }
        set top [expr {$top - $height - $gap}]
        incr index
    }
}

# Build the op-amp from the sizes into OUT/opamp and OUT/gds
proc layout::main {sizes_path out kit} {
    variable root
    set sizes [schematic::read_sizes $sizes_path]
    set out [file normalize $out]
    set stage [file join $out opamp stage]
    set mag [file join $out opamp mag]
    file delete -force $stage $mag
    file mkdir $stage $mag [file join $out gds]
    cd $stage

    variable cells
    set cells [draw_primitives $sizes $kit]
    vt::leaf::open_cell opamp
    floorplan $cells
    route
    finish
    check_spacing
    if {[info exists ::env(VT_DUMP)]} {
        foreach item $schematic::instances {
            lassign $item id entry kind description nets
            set placement [schematic::placement $sizes $entry]
            foreach port [dict get $placement ports] net $nets {
                foreach shape [pins $id $port] {
                    puts "PIN $id $port $net $shape"
                }
            }
        }
    }

    # Write the hierarchy and its GDS, leaving out Magic's start-up cell
    load opamp
    if {"(UNNAMED)" in [cellname list allcells]} {
        cellname delete "(UNNAMED)"
    }
    writeall force
    gds write opamp.gds
    foreach path [glob *.mag] {
        file rename -force $path [file join $mag [file tail $path]]
    }
    file rename -force opamp.gds [file join $out gds opamp.gds]
    cd $out
    file delete -force $stage
    puts "layout: wrote [file join $out gds opamp.gds]"
}

# Run from Magic with VT_OUT set, the sizes from blocks/opamp/sizes.tcl
#
# A test that sets layout::library first loads the procedures alone.
source [file join $layout::root tile draw.tcl]
source [file join $layout::root blocks opamp schematic.tcl]
if {[info exists layout::library]} {
    return
}
if {[catch {
    set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    if {![info exists env(VT_OUT)] || [string trim $env(VT_OUT)] eq ""} {
        layout::fail "VT_OUT must hold the output folder, such as build"
    }
    set out $env(VT_OUT)
    set sizes_path [file join $layout::folder sizes.tcl]
    if {[info exists env(VT_SIZES)]} {
        set sizes_path $env(VT_SIZES)
    }
    layout::main $sizes_path $out $kit
} message options]} {
    if {[dict get $options -errorcode] in {LAYOUT SCHEMATIC}} {
        puts stderr "error: layout: $message"
    } else {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
exit 0
