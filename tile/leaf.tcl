# Leaf cells of the tile library

namespace eval vt::leaf {
    # source and drain strip width, shared with the row length check
    variable strip $::vt::place::strip
    variable cut 0.17
    # contact margin from the diffusion ends
    variable cut_margin 0.06
    variable endcap 0.2
    # gate contact: bottom edge above the diffusion, and its height
    variable gate_gap 0.30
    variable well_margin 0.33
}

# Layer names of one device polarity
proc vt::leaf::layers {kind} {
    switch -- $kind {
        n { return {diff mvndiff cont mvndc} }
        p { return {diff mvpdiff cont mvpdc} }
        default { error "kind: must be n or p, got '$kind'" }
    }
}

# Pitch of one two-finger unit, from source strip to source strip
proc vt::leaf::pitch {l} {
    return [vt::place::pitch $l]
}

# Top of the gate contact's metal1 pad
proc vt::leaf::gate_pad_top {w} {
    variable gate_gap
    variable cut
    return [expr {$w + $gate_gap + $cut + 0.2}]
}

# Contacted source or drain strip with li and metal1, left edge at x
proc vt::leaf::strip {kind x w} {
    variable strip
    variable cut
    variable cut_margin
    set layers [layers $kind]
    set centre [expr {$x + $strip / 2.0}]
    set half [expr {$cut / 2.0}]
    vt::rect [dict get $layers cont] [expr {$centre - $half}] $cut_margin \
        [expr {$centre + $half}] [expr {$w - $cut_margin}]
    vt::rect li [expr {$centre - $half}] [expr {$cut_margin - 0.08}] \
        [expr {$centre + $half}] [expr {$w - $cut_margin + 0.08}]
    vt::rect mcon [expr {$centre - $half}] $cut_margin \
        [expr {$centre + $half}] [expr {$w - $cut_margin}]
    vt::rect m1 [expr {$centre - $half - 0.03}] 0 \
        [expr {$centre + $half + 0.03}] $w
}

# Offset of a gate contact from the gate's left edge
#
# Round half of L down to the 5 nm grid, because an L of an odd number of
# grid steps would put the contact centre between two grid points.
proc vt::leaf::gate_offset {l} {
    return [expr {floor(round($l * 200.0) / 2.0) * 0.005}]
}

# Gate finger with its poly contact, li and metal1 pad, left edge at x
proc vt::leaf::gate {x w l {with_pad 1}} {
    variable endcap
    variable gate_gap
    variable cut
    set centre [expr {$x + [gate_offset $l]}]
    set half [expr {$cut / 2.0}]
    set cut_bottom [expr {$w + $gate_gap}]
    set cut_top [expr {$cut_bottom + $cut}]
    vt::rect poly $x [expr {-$endcap}] [expr {$x + $l}] [expr {$cut_top + 0.08}]
    vt::rect pc [expr {$centre - $half}] $cut_bottom [expr {$centre + $half}] $cut_top
    vt::rect li [expr {$centre - $half}] [expr {$cut_bottom - 0.08}] \
        [expr {$centre + $half}] [expr {$cut_top + 0.08}]
    if {$with_pad} {
        vt::rect mcon [expr {$centre - $half}] $cut_bottom [expr {$centre + $half}] $cut_top
        vt::rect m1 [expr {$centre - $half - 0.03}] [expr {$cut_bottom - 0.06}] \
            [expr {$centre + $half + 0.03}] [expr {$cut_top + 0.2}]
    }
}

# Well around a p-type leaf
proc vt::leaf::well {kind x1 x2 w} {
    variable well_margin
    variable endcap
    if {$kind eq "p"} {
        vt::rect nwell [expr {$x1 - $well_margin}] [expr {-$well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$w + $well_margin}]
    }
}

# Start a fresh cell for painting
proc vt::leaf::open_cell {name} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

# Two-finger unit: source, gate, drain, gate, source
proc vt::leaf::mos_unit {kind w l} {
    variable strip
    set name "vt_${kind}fet_w[vt::place::size_tag $w]_l[vt::place::size_tag $l]"
    set layers [layers $kind]
    if {![vt::ring::fresh $name]} {
        return $name
    }
    set width [expr {3 * $strip + 2 * $l}]
    vt::rect [dict get $layers diff] 0 0 $width $w
    foreach x [list 0 [expr {$strip + $l}] [expr {2 * ($strip + $l)}]] {
        strip $kind $x $w
    }
    gate $strip $w $l
    gate [expr {2 * $strip + $l}] $w $l
    well $kind 0 $width $w
    set centre [expr {$strip / 2.0}]
    vt::pin S m1 [expr {$centre - 0.085}] 0 [expr {$centre + 0.085}] $w
    set centre [expr {$strip + $l + $strip / 2.0}]
    vt::pin D m1 [expr {$centre - 0.085}] 0 [expr {$centre + 0.085}] $w
    save $name
    return $name
}

# Dummy finger: outer strip, gate, shared source strip, all tied on li
proc vt::leaf::dummy {kind w l} {
    variable strip
    variable gate_gap
    variable cut
    set name "vt_${kind}dum_w[vt::place::size_tag $w]_l[vt::place::size_tag $l]"
    set layers [layers $kind]
    if {![vt::ring::fresh $name]} {
        return $name
    }
    set width [expr {2 * $strip + $l}]
    vt::rect [dict get $layers diff] 0 0 $width $w
    strip $kind 0 $w
    strip $kind [expr {$strip + $l}] $w
    gate $strip $w $l 0
    set left [expr {$strip / 2.0 - 0.085}]
    set right [expr {$width - $strip / 2.0 + 0.085}]
    vt::rect li $left [expr {$w - 0.02}] [expr {$left + 0.17}] [expr {$w + $gate_gap + $cut + 0.08}]
    vt::rect li [expr {$right - 0.17}] [expr {$w - 0.02}] $right [expr {$w + $gate_gap + $cut + 0.08}]
    vt::rect li $left [expr {$w + $gate_gap - 0.08}] $right [expr {$w + $gate_gap + $cut + 0.08}]
    well $kind 0 $width $w
    set centre [expr {$width - $strip / 2.0}]
    vt::pin S m1 [expr {$centre - 0.085}] 0 [expr {$centre + 0.085}] $w
    save $name
    return $name
}
