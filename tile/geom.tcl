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
