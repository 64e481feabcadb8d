# Catalogue of primitives and sizes

namespace eval vt::catalogue {
    # primitive and size of every catalogue cell
    variable entries {
        {pair n 0.42 0.5 4 1}
        {pair p 0.42 0.5 4 1}
        {pair n 0.42 0.5 4 2}
        {pair n 5 2 16 2}
        {pair p 5 2 16 2}
        {pair p 2.005 1.005 8 1}
        {pair n 11.12 0.5 4 2}
        {pair n 20 20 4 2}
        {pair p 20 20 4 1}
        {mirror n 0.42 0.5 1:2 1}
        {mirror p 0.42 0.5 1:2 1}
        {mirror n 5 2 1:4 1}
        {mirror n 5 2 8:8 2}
        {mirror p 2 1 2:4:4 2}
        {mirror n 20 20 2:2:2:2:2:2 1}
        {mirror p 8.32 0.5 4:4:4:4:4:4 2}
        {mirror p 20 20 2:4 2}
        {mirror n 1 2 2:6 2}
        {mirror n 20 2 2:2:6 4}
        {mirror p 12 8 2:16:14 4}
        {caparray 2 2:2}
        {caparray 10 2:8}
        {caparray 5 16:16:32}
        {resarray 0.35 0.51 2:2}
        {resarray 1.41 4 2:4}
        {resarray 0.69 6 4:8:12}
        {ring p 1 1}
        {ring n 1 1}
        {ring p 10 6}
        {ring n 37.3 12.55}
    }
}

# Placement descriptions of every entry
proc vt::catalogue::placements {{kit sky130A}} {
    variable entries
    set result {}
    foreach spec $entries {
        lappend result [vt::place::entry $spec $kit]
    }
    return $result
}

# Cell names in catalogue order
proc vt::catalogue::names {{kit sky130A}} {
    set result {}
    foreach placement [placements $kit] {
        lappend result [dict get $placement name]
    }
    return $result
}

# Entry of one cell name
proc vt::catalogue::spec {name {kit sky130A}} {
    variable entries
    foreach spec $entries {
        if {[dict get [vt::place::entry $spec $kit] name] eq $name} {
            return $spec
        }
    }
    error "cell: '$name' is not in the catalogue"
}
