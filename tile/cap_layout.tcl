# MIM capacitor array layout

namespace eval vt::cap {
    # metal3 bottom plate around the mimcap, wider below for the via2 row
    variable plate_margin 0.2
    variable via_margin 0.6
    variable contact_inset 0.2
    # metal2 and metal4 links from a unit down to its buses
    variable tab 1.0
    variable column_gap 1.6

    # Metal3 that does not hold a mimcap must keep 1.34 um from it (capm.11
    # in Magic's deck, capm.2b_a in KLayout's), so the metal3 buses of a
    # channel keep that distance from both rows of plates.
    variable plate_clearance 1.34

    # Buses and straps of different nets stand 1 um apart, about three
    # times the minimum, to keep the coupling between capacitors low
    variable top_bus 0.5
    variable top_pitch 1.5
    variable bottom_first 0.9
    variable bottom_bus 0.4
    variable bottom_pitch 1.4
    variable strap 1.0
    variable strap_pitch 2.0
    variable ring_clearance 1.0
}

# Round a length in microns down to the 5 nm grid
proc vt::cap::snap_down {value} {
    return [expr {floor(round($value * 1000.0) / 5.0) * 0.005}]
}

# Left edge of a unit's links, from the unit's left edge
proc vt::cap::tab_offset {side} {
    variable tab
    return [snap_down [expr {($side - $tab) / 2.0}]]
}

# Mimcap, bottom plate, top plate contact and the via2 row of one unit
proc vt::cap::paint_unit {side} {
    variable plate_margin
    variable via_margin
    variable contact_inset
    variable tab
    vt::rect m3 [expr {-$plate_margin}] [expr {-$via_margin}] \
        [expr {$side + $plate_margin}] [expr {$side + $plate_margin}]
    vt::rect mimcap 0 0 $side $side
    vt::rect mimcc $contact_inset $contact_inset \
        [expr {$side - $contact_inset}] [expr {$side - $contact_inset}]
    vt::rect m4 0 0 $side $side

    # Drop the bottom plate to metal2 through a via2 row in its lower margin
    set x1 [tab_offset $side]
    set x2 [expr {$x1 + $tab}]
    vt::rect via2 [expr {$x1 + 0.05}] -0.5 [expr {$x2 - 0.05}] -0.22
    vt::rect m2 $x1 [expr {-$via_margin}] $x2 -0.17
}

# Unit leaf cell: one cap_mim_m3_1 plate of side x side um
proc vt::cap::unit {side} {
    variable plate_margin
    variable via_margin
    set name "vt_mim_s[vt::place::size_tag $side]"
    if {![vt::ring::fresh $name]} {
        return $name
    }
    paint_unit $side
    vt::pin TOP m4 0 0 $side $side
    vt::pin BOT m3 [expr {-$plate_margin}] [expr {-$via_margin}] 0 -0.2
    save $name
    return $name
}

# Dummy leaf cell: the unit with its top plate tied to its bottom plate
#
# A via3 in the plate's lower margin joins the metal4 top plate to the
# metal3 bottom plate, so the dummy is one shorted device on B.
proc vt::cap::dummy {side} {
    set name "vt_mimdum_s[vt::place::size_tag $side]"
    if {![vt::ring::fresh $name]} {
        return $name
    }
    paint_unit $side
    vt::rect via3 0.05 -0.40 0.37 -0.08
    vt::rect m4 0 -0.45 0.45 0
    vt::pin B m4 0 0 $side $side
    save $name
    return $name
}

# Geometry of an array: unit pitch, channel levels and strap columns
proc vt::cap::frame {placement} {
    variable column_gap
    variable plate_clearance
    variable top_bus
    variable top_pitch
    set side [dict get $placement side]
    set count [llength [dict get $placement capacitors]]
    set channel [expr {2 * $plate_clearance + $top_bus + ($count - 1) * $top_pitch}]
    set columns [llength [lindex [dict get $placement units] 0]]
    set pitch_x [expr {$side + $column_gap}]
    set strap_x [expr {($columns - 1) * $pitch_x + $side + $column_gap}]
    return [dict create pitch_x $pitch_x pitch_y [expr {$side + $channel}] \
        strap_x $strap_x]
}

# Metal3 bus of a capacitor's top plates below a row, as {bottom top}
proc vt::cap::top_level {row_y index} {
    variable plate_clearance
    variable top_bus
    variable top_pitch
    set top [expr {$row_y - $plate_clearance - $index * $top_pitch}]
    return [list [expr {$top - $top_bus}] $top]
}

# Metal1 bus of bottom plates below a row, level 0 for B, as {bottom top}
proc vt::cap::bottom_level {row_y level} {
    variable bottom_first
    variable bottom_bus
    variable bottom_pitch
    set top [expr {$row_y - $bottom_first - $level * $bottom_pitch}]
    return [list [expr {$top - $bottom_bus}] $top]
}

# Via1 across a metal1 bus under a metal2 link whose left edge is x
proc vt::cap::via1 {x level_y} {
    variable tab
    lassign $level_y bottom top
    vt::rect via1 [expr {$x + 0.05}] [expr {$bottom + 0.07}] \
        [expr {$x + $tab - 0.05}] [expr {$top - 0.07}]
}

# Via3 across a metal3 bus under a metal4 link whose left edge is x
proc vt::cap::via3 {x level_y} {
    variable tab
    lassign $level_y bottom top
    vt::rect via3 [expr {$x + 0.05}] [expr {$bottom + 0.09}] \
        [expr {$x + $tab - 0.05}] [expr {$top - 0.09}]
}

# Build the array cell from its placement description
proc vt::cap::cell {placement} {
    variable tab
    variable via_margin
    variable plate_margin
    variable strap
    variable strap_pitch
    variable ring_clearance
    set cell [dict get $placement name]
    set side [dict get $placement side]
    set names [dict get $placement capacitors]
    set rows [dict get $placement units]
    set frame [frame $placement]
    set pitch_x [dict get $frame pitch_x]
    set pitch_y [dict get $frame pitch_y]
    set strap_x [dict get $frame strap_x]
    set offset [tab_offset $side]

    set unit_cell [unit $side]
    set dummy_cell [dummy $side]
    vt::leaf::open_cell $cell
    vt::anchor::clear $cell

    # Place the units and link each one down to its buses
    set runs [dict create]
    set row_y 0
    foreach row $rows {
        set x 0
        set first [dict create]
        foreach unit $row {
            vt::pair::place [expr {$unit eq "D" ? $dummy_cell : $unit_cell}] $x $row_y
            set link [expr {$x + $offset}]
            if {$unit eq "D"} {
                set level 0
            } else {
                set index [lsearch -exact $names $unit]
                set level [expr {$index + 1}]
                set bus [top_level $row_y $index]
                vt::rect m4 $link [lindex $bus 0] [expr {$link + $tab}] [expr {$row_y + 0.5}]
                via3 $link $bus
                if {![dict exists $first $unit]} {
                    dict set first $unit $link
                }
            }
            set bus [bottom_level $row_y $level]
            vt::rect m2 $link [lindex $bus 0] [expr {$link + $tab}] [expr {$row_y - $via_margin}]
            via1 $link $bus
            set x [expr {$x + $pitch_x}]
        }
        dict for {unit link} $first {
            dict lappend runs $unit [list $row_y $link]
        }
        set row_y [expr {$row_y - $pitch_y}]
    }
    set last_y [expr {$row_y + $pitch_y}]

    # Size the ring's inner box around units, buses and straps
    set right [expr {$strap_x + (2 * [llength $names] - 1) * $strap_pitch + $strap}]
    set bottom [lindex [bottom_level $last_y 0] 0]
    set inner [list [expr {-$plate_margin - $ring_clearance}] \
        [expr {$bottom - $ring_clearance}] [expr {$right + $ring_clearance}] \
        [expr {$side + $plate_margin + $ring_clearance}]]
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2

    # Run the top plate buses on metal3 to a metal4 strap a capacitor
    set index 0
    foreach name $names {
        set x [expr {$strap_x + $index * $strap_pitch}]
        set ys {}
        foreach item [dict get $runs $name] {
            lassign $item row_y link
            set bus [top_level $row_y $index]
            vt::rect m3 $link [lindex $bus 0] [expr {$x + $strap}] [lindex $bus 1]
            via3 $x $bus
            lappend ys {*}$bus
        }
        set top_strap($name) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        incr index
    }

    # Run the bottom plate buses on metal1 to a metal2 strap a capacitor
    set index 0
    foreach name $names {
        set x [expr {$strap_x + ([llength $names] + $index) * $strap_pitch}]
        set ys {}
        foreach item [dict get $runs $name] {
            lassign $item row_y link
            set bus [bottom_level $row_y [expr {$index + 1}]]
            vt::rect m1 $link [lindex $bus 0] [expr {$x + $strap}] [lindex $bus 1]
            via1 $x $bus
            lappend ys {*}$bus
        }
        set bottom_strap($name) [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        incr index
    }

    # Run the B buses on metal1 into the ring on both sides
    set row_y 0
    foreach row $rows {
        lassign [bottom_level $row_y 0] y1 y2
        vt::rect m1 [expr {$ring_x1 - 0.2}] $y1 [expr {$ring_x2 + 0.2}] $y2
        set row_y [expr {$row_y - $pitch_y}]
    }

    vt::ring::anchor $cell [vt::ring::draw p {*}$inner]

    # Label the ports in netlist order, straps first and B on the ring
    set index 1
    foreach name $names {
        lassign $top_strap($name) x y1 y2
        vt::rect m4 $x $y1 [expr {$x + $strap}] $y2
        vt::anchor::add $cell C${name}T m4 $x $y1 [expr {$x + $strap}] $y2
        vt::pin C${name}T m4 $x [expr {$y2 - $strap}] [expr {$x + $strap}] $y2 $index
        incr index
        lassign $bottom_strap($name) x y1 y2
        vt::rect m2 $x $y1 [expr {$x + $strap}] $y2
        vt::anchor::add $cell C${name}B m2 $x $y1 [expr {$x + $strap}] $y2
        vt::pin C${name}B m2 $x [expr {$y2 - $strap}] [expr {$x + $strap}] $y2 $index
        incr index
    }
    set x2 [expr {$ring_x1 - $vt::ring::width}]
    vt::pin B m1 $x2 [expr {$ring_y1 - $vt::ring::width}] $ring_x1 $ring_y1 $index

    save $cell
    return $cell
}
