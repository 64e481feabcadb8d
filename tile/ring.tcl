# Guard ring

namespace eval vt::ring {
    # tap width, a 0.17 um contact with 0.12 um of tap on either side
    variable width 0.41
    variable well_margin 0.33
    variable cut 0.17
    # Contact areas stop this far short of a piece's ends. Magic generates
    # cuts inside each cell on its own, so contact areas that met across a
    # cell boundary could give cuts closer than the licon and mcon spacing.
    variable end_margin 0.12
    variable contact_pitch 2.0
    # pieces already drawn in this session
    variable built {}
}

# Round a length in microns to whole nanometres
proc vt::ring::um {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# Layer names of one ring kind
proc vt::ring::layers {kind} {
    switch -- $kind {
        p { return {tap mvpsd cont mvpsc prefix vt_ptap} }
        n { return {tap mvnsd cont mvnsc prefix vt_ntap} }
        default { error "kind: must be n or p, got '$kind'" }
    }
}

# Single contact cuts spread along a contact strip, centred in it
#
# Cuts stand contact_pitch apart rather than at the minimum pitch. The
# substrate tie and the latch-up reach change little, while RC extraction
# gives every cut its own nodes, and a ring of minimum-pitch cuts made the
# supply networks of a block several times larger than its devices.
proc vt::ring::contact_cuts {x1 y1 x2 y2} {
    variable cut
    variable contact_pitch
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    set low [expr {$along_x ? $x1 : $y1}]
    set high [expr {$along_x ? $x2 : $y2}]
    set count [expr {int(($high - $low - $cut + 1e-9) / $contact_pitch) + 1}]
    set first [expr {round((($low + $high) / 2.0 - ($count - 1) * $contact_pitch / 2.0 \
        - $cut / 2.0) * 200.0) / 200.0}]
    set cuts {}
    for {set i 0} {$i < $count} {incr i} {
        set start [expr {round(($first + $i * $contact_pitch) * 200.0) / 200.0}]
        set stop [expr {round(($start + $cut) * 200.0) / 200.0}]
        if {$along_x} {
            lappend cuts [list $start $y1 $stop $y2]
        } else {
            lappend cuts [list $x1 $start $x2 $stop]
        }
    }
    return $cuts
}

# Contacted tap rectangle with li and metal1, lower left corner at the origin
proc vt::ring::paint_tap {kind x2 y2 cx1 cy1 cx2 cy2} {
    variable well_margin
    set layers [layers $kind]
    vt::rect [dict get $layers tap] 0 0 $x2 $y2
    vt::rect li 0 0 $x2 $y2
    vt::rect m1 0 0 $x2 $y2
    foreach cut [contact_cuts $cx1 $cy1 $cx2 $cy2] {
        vt::rect [dict get $layers cont] {*}$cut
        vt::rect mcon {*}$cut
    }
    if {$kind eq "n"} {
        vt::rect nwell [expr {-$well_margin}] [expr {-$well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
}

# Open a leaf or ring piece for drawing unless this session has drawn it already
#
# Redrawing a leaf that an earlier cell already holds would leave that cell
# with an out-of-date timestamp for it, so every leaf is drawn once.
proc vt::ring::fresh {name} {
    variable built
    if {$name in $built} {
        return 0
    }
    lappend built $name
    vt::leaf::open_cell $name
    return 1
}

# Straight piece along x (h) or y (v)
proc vt::ring::piece {kind direction length} {
    variable width
    variable cut
    variable end_margin
    set prefix [dict get [layers $kind] prefix]
    if {$direction ni {h v}} {
        error "direction: must be h or v, got '$direction'"
    }
    if {$length < $width - 1e-9} {
        error "length: a ring piece needs at least $width um, got $length"
    }
    set name "${prefix}_${direction}_l[vt::place::size_tag $length]"
    if {![fresh $name]} {
        return $name
    }

    # Centre the contact strip across the piece
    set low [expr {($width - $cut) / 2.0}]
    set high [expr {$low + $cut}]
    set start $end_margin
    set stop [expr {$length - $end_margin}]
    if {$direction eq "h"} {
        paint_tap $kind $length $width $start $low $stop $high
    } else {
        paint_tap $kind $width $length $low $start $high $stop
    }

    save $name
    return $name
}

# Square corner piece of the ring's width
proc vt::ring::corner {kind} {
    variable width
    variable cut
    set name "[dict get [layers $kind] prefix]_corner"
    if {![fresh $name]} {
        return $name
    }
    set low [expr {($width - $cut) / 2.0}]
    set high [expr {$low + $cut}]
    paint_tap $kind $width $width $low $low $high $high
    save $name
    return $name
}

# Place a piece with its own origin at (x, y) in microns
proc vt::ring::place_piece {name x y} {
    snap internal
    getcell $name child 0 0 parent [vt::iu $x] [vt::iu $y]
}

# Ring in the current cell with its inner edge on the given box
proc vt::ring::draw {kind x1 y1 x2 y2} {
    variable width
    variable well_margin
    layers $kind
    foreach value [list $x1 $y1 $x2 $y2] {
        vt::iu $value
    }
    set length_x [um [expr {$x2 - $x1}]]
    set length_y [um [expr {$y2 - $y1}]]
    if {$length_x < $width - 1e-9 || $length_y < $width - 1e-9} {
        error "box: a ring needs an inner box of at least $width um on each side,\
            got $length_x x $length_y um"
    }

    # Build the pieces, then return to the calling cell
    set parent [cellname list self]
    set horizontal [piece $kind h $length_x]
    set vertical [piece $kind v $length_y]
    set corner [corner $kind]
    load $parent

    # Place the sides and corners
    set outer_x1 [um [expr {$x1 - $width}]]
    set outer_y1 [um [expr {$y1 - $width}]]
    place_piece $horizontal $x1 $outer_y1
    place_piece $horizontal $x1 $y2
    place_piece $vertical $outer_x1 $y1
    place_piece $vertical $x2 $y1
    foreach x [list $outer_x1 $x2] {
        foreach y [list $outer_y1 $y2] {
            place_piece $corner $x $y
        }
    }

    set outer [list $outer_x1 $outer_y1 [um [expr {$x2 + $width}]] [um [expr {$y2 + $width}]]]

    # Cover the ring and everything inside it with one well
    if {$kind eq "n"} {
        lassign $outer ox1 oy1 ox2 oy2
        vt::rect nwell [expr {$ox1 - $well_margin}] [expr {$oy1 - $well_margin}] \
            [expr {$ox2 + $well_margin}] [expr {$oy2 + $well_margin}]
    }
    return $outer
}

# Standalone ring cell from a ring placement
proc vt::ring::cell {placement} {
    set name [dict get $placement name]
    vt::leaf::open_cell $name
    set outer [draw [dict get $placement kind] 0 0 \
        [dict get $placement width] [dict get $placement height]]

    # Label the tap net on the lower left corner
    lassign $outer x1 y1
    vt::rect m1 $x1 $y1 0 0
    vt::pin B m1 $x1 $y1 0 0 1

    save $name
    return $name
}

# Record the four sides of a ring of the given outer box as anchors of B
proc vt::ring::anchor {cell outer} {
    variable width
    lassign $outer x1 y1 x2 y2
    vt::anchor::add $cell B m1 $x1 $y1 $x2 [um [expr {$y1 + $width}]]
    vt::anchor::add $cell B m1 $x1 [um [expr {$y2 - $width}]] $x2 $y2
    vt::anchor::add $cell B m1 $x1 $y1 [um [expr {$x1 + $width}]] $y2
    vt::anchor::add $cell B m1 [um [expr {$x2 - $width}]] $y1 $x2 $y2
}
