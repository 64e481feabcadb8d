# Cell names read back into specs

namespace eval vt::cellname {
    # A size tag is whole um with an optional p and decimals (0p42 for 0.42 um)
    variable tag {[0-9]+(?:p[0-9]+)?}
    variable counts {[0-9]+(?:x[0-9]+)+}
    variable whole {[0-9]+}

    # Name pattern and spec fields of each primitive, in placement order
    variable forms {
        pair {vt_pair_KIND_wW_lL_fNF_rROWS
            {^vt_pair_([^_]+)_w(TAG)_l(TAG)_f(WHOLE)_r(WHOLE)$} {word size size word word}}
        mirror {vt_mirror_KIND_wW_lL_uUNITS_rROWS
            {^vt_mirror_([^_]+)_w(TAG)_l(TAG)_u(COUNTS)_r(WHOLE)$} {word size size counts word}}
        caparray {vt_caparray_sSIDE_uCOUNTS
            {^vt_caparray_s(TAG)_u(COUNTS)$} {size counts}}
        resarray {vt_resarray_wW_lL_uCOUNTS
            {^vt_resarray_w(TAG)_l(TAG)_u(COUNTS)$} {size size counts}}
        ring {vt_ring_KIND_xWIDTH_yHEIGHT
            {^vt_ring_([^_]+)_x(TAG)_y(TAG)$} {word size size}}
    }
}

# Spec of one canonical cell name, such as {pair p 3 1 8 2} for vt_pair_p_w3_l1_f8_r2
#
# The name is accepted only when the placement of the spec read from it is
# named exactly the same, so a name with a spare zero or an illegal size is
# refused.
proc vt::cellname::spec {name {kit sky130A}} {
    variable forms
    variable tag
    variable counts
    variable whole
    if {$name eq ""} {
        error "cell: no cell name given"
    }

    # Find the primitive from the prefix
    if {![regexp {^vt_([a-z]+)_} $name -> primitive] || ![dict exists $forms $primitive]} {
        error "cell: '$name' names no primitive, and a cell name begins with\
            vt_pair_, vt_mirror_, vt_caparray_, vt_resarray_ or vt_ring_"
    }
    lassign [dict get $forms $primitive] form pattern fields
    set pattern [string map [list TAG $tag COUNTS $counts WHOLE $whole] $pattern]

    # Read each field in placement order
    set values [lrange [regexp -inline $pattern $name] 1 end]
    if {![llength $values]} {
        error "cell: '$name' is not a $primitive name of the form $form"
    }
    set spec [list $primitive]
    foreach value $values field $fields {
        switch -- $field {
            size { lappend spec [string map {p .} $value] }
            counts { lappend spec [string map {x :} $value] }
            default { lappend spec $value }
        }
    }

    # Accept only the name that the placement of the spec carries
    if {[catch {vt::place::entry $spec $kit} placement]} {
        if {[string match "kit: *" $placement]} {
            error $placement
        }
        error "cell: '$name' has an illegal size ($placement)"
    }
    set canonical [dict get $placement name]
    if {$canonical ne $name} {
        error "cell: '$name' is not a canonical name, because its spec [join $spec] is named $canonical"
    }
    return $spec
}

# Cell name of one spec, such as vt_pair_p_w3_l1_f8_r2 for {pair p 3 1 8 2}
proc vt::cellname::name {spec {kit sky130A}} {
    return [dict get [vt::place::entry $spec $kit] name]
}
