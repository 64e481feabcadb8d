# Grid and painting helpers

namespace eval vt {
    # Magic internal units are 5 nm, the kit's manufacturing grid
    variable grid 0.005
}

# Convert microns to internal units, refusing off-grid values
proc vt::iu {um} {
    variable grid
    set steps [expr {$um / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "coordinate $um um is off the 5 nm grid"
    }
    return $whole
}

# Paint one rectangle given in microns
proc vt::rect {layer x1 y1 x2 y2} {
    snap internal
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# Paint and label a rectangle on a metal layer, as a port when given an index
proc vt::pin {name layer x1 y1 x2 y2 {index ""}} {
    snap internal
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
    label $name FreeSans 0 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Connection shapes of each drawn cell, by port net
#
# Generators record here where a block may connect to each port (a bus, a
# strap or a pad) in the cell's own microns, so that a block's router
# needs no second copy of a primitive's geometry.
namespace eval vt::anchor {
    variable shapes [dict create]
}

# Record one connection shape of a net in a cell
proc vt::anchor::add {cell net layer x1 y1 x2 y2} {
    variable shapes
    dict lappend shapes $cell [list $net $layer $x1 $y1 $x2 $y2]
}

# Forget a cell's shapes before it is drawn again
proc vt::anchor::clear {cell} {
    variable shapes
    dict unset shapes $cell
}

# Shapes of one net of a cell, each as {layer x1 y1 x2 y2}
proc vt::anchor::get {cell net} {
    variable shapes
    if {![dict exists $shapes $cell]} {
        error "anchor: the cell $cell was not drawn in this session"
    }
    set result {}
    foreach shape [dict get $shapes $cell] {
        if {[lindex $shape 0] eq $net} {
            lappend result [lrange $shape 1 end]
        }
    }
    if {![llength $result]} {
        error "anchor: the cell $cell has no connection shape for $net"
    }
    return $result
}
