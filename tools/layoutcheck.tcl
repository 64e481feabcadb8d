# Layout check of a tiled primitive

source [file join [file dirname [file normalize [info script]]] readers.tcl]

namespace eval vt::layoutcheck {
    # tap and tap contact layers of a guard ring by tap kind, long and short names
    variable tap_layers {
        p {mvpsubdiff psubdiff mvpsd psd}
        n {mvnsubdiff nsubdiff mvnsd nsd}
    }
    variable contact_layers {
        p {mvpsubdiffcont psubdiffcont mvpsc psc}
        n {mvnsubdiffcont nsubdiffcont mvnsc nsc}
    }
    # layers that hold metal1, contacts to and from it included
    variable metal_layers {metal1 m1 viali mcon via1 via m2contact}

    # device body layers by device kind
    variable body_layers {
        fet {mvnmos mvpmos nmos pmos mvnfet mvpfet nfet pfet}
        cap {mimcap mimcapcontact mimcc}
        res {ppolyres xhrpoly}
    }

    # largest gap between ring contacts, and the grid step
    variable contact_gap 5.0
    variable grid $vt::read::grid
}

# Rename every net alias of the extraction to one name, a port where there is one
proc vt::layoutcheck::resolve_aliases {name} {
    upvar 1 $name layout
    set ports [dict get $layout ports]
    set names [dict create]
    dict for {first others} [dict get $layout aliases] {
        foreach other $others {
            set a [canonical $names $first]
            set b [canonical $names $other]
            if {$a eq $b} {
                continue
            }
            if {$b in $ports && $a ni $ports} {
                dict set names $a $b
            } else {
                dict set names $b $a
            }
        }
    }
    set devices {}
    foreach device [dict get $layout devices] {
        if {[dict get $device gate] ne ""} {
            dict set device gate [canonical $names [dict get $device gate]]
        }
        set ends {}
        foreach net [dict get $device ends] {
            lappend ends [canonical $names $net]
        }
        dict set device ends [lsort $ends]
        lappend devices $device
    }
    dict set layout devices $devices
}

proc vt::layoutcheck::canonical {names net} {
    while {[dict exists $names $net]} {
        set net [dict get $names $net]
    }
    return $net
}

# Nets of a device that carry signal, the bulk left out
proc vt::layoutcheck::nets {device} {
    set result [dict get $device ends]
    if {[dict get $device gate] ne ""} {
        lappend result [dict get $device gate]
    }
    return $result
}

# A dummy has every terminal on one net
proc vt::layoutcheck::is_dummy {device} {
    return [expr {[llength [lsort -unique [nets $device]]] == 1}]
}

# Group devices by the ports that their connected set reaches
#
# Devices joined by a net that is not a port (the series links of a
# resistor) form one set. A set's key is its model and the sorted ports it
# reaches, so every finger of device A of a pair has the key of A.
proc vt::layoutcheck::group {devices ports} {
    set count [llength $devices]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set owner [dict create]
    foreach device $devices index [lsearch -all $devices *] {
        if {[is_dummy $device]} {
            continue
        }
        foreach net [nets $device] {
            if {$net in $ports} {
                continue
            }
            if {[dict exists $owner $net]} {
                set parent [union $parent $index [dict get $owner $net]]
            } else {
                dict set owner $net $index
            }
        }
    }

    # Collect the ports of each set
    set reach [dict create]
    foreach device $devices index [lsearch -all $devices *] {
        set root [find $parent $index]
        foreach net [nets $device] {
            if {$net in $ports} {
                dict lappend reach $root $net
            }
        }
        if {![dict exists $reach $root]} {
            dict set reach $root {}
        }
    }
    set keys {}
    foreach device $devices index [lsearch -all $devices *] {
        set root [find $parent $index]
        set label [expr {[is_dummy $device] ? "dummy" : "device"}]
        lappend keys [list $label [dict get $device model] \
            {*}[lsort -unique [dict get $reach $root]]]
    }
    return $keys
}

proc vt::layoutcheck::find {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc vt::layoutcheck::union {parent a b} {
    set ra [find $parent $a]
    set rb [find $parent $b]
    if {$ra != $rb} {
        lset parent $ra $rb
    }
    return $parent
}

# Centre and extent of the body shape under a device position
#
# Returns x and y of the centre, then the bottom, top, left and right of
# the shape, in internal units.
proc vt::layoutcheck::body_centre {device rects} {
    variable body_layers
    set x [dict get $device x]
    set y [dict get $device y]
    set shapes {}
    foreach layer [dict get $body_layers [dict get $device kind]] {
        if {[dict exists $rects $layer]} {
            lappend shapes {*}[dict get $rects $layer]
        }
    }

    # Start from the shape that holds the position, then add touching shapes
    set found {}
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
            set found [list $shape]
            break
        }
    }
    if {$found eq ""} {
        error "no body: no [dict get $device kind] body shape at ([um $x], [um $y]) um"
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach shape $shapes {
            if {$shape in $found} {
                continue
            }
            foreach member $found {
                if {[touch $shape $member]} {
                    lappend found $shape
                    set grown 1
                    break
                }
            }
        }
    }

    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach shape $found {
        lassign $shape x1 y1 x2 y2
        set part [expr {double($x2 - $x1) * ($y2 - $y1)}]
        set area [expr {$area + $part}]
        set sum_x [expr {$sum_x + $part * ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + $part * ($y1 + $y2) / 2.0}]
    }
    set left [tcl::mathfunc::min {*}[lmap shape $found {lindex $shape 0}]]
    set low [tcl::mathfunc::min {*}[lmap shape $found {lindex $shape 1}]]
    set right [tcl::mathfunc::max {*}[lmap shape $found {lindex $shape 2}]]
    set high [tcl::mathfunc::max {*}[lmap shape $found {lindex $shape 3}]]
    return [list [expr {$sum_x / $area}] [expr {$sum_y / $area}] $low $high $left $right]
}

# Two rectangles share an edge or overlap
proc vt::layoutcheck::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x_overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set y_overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($x_overlap >= 0 && $y_overlap > 0) || ($x_overlap > 0 && $y_overlap >= 0)}]
}

proc vt::layoutcheck::um {units} {
    variable grid
    return [format %.3f [expr {$units * $grid}]]
}

# Count and size of every group, layout against netlist
proc vt::layoutcheck::check_counts {layout netlist errors} {
    upvar 1 $errors found
    set have [dict create]
    set want [dict create]
    foreach {side devices keys} [list have [dict get $layout devices] [dict get $layout keys] \
            want [dict get $netlist devices] [dict get $netlist keys]] {
        foreach device $devices key $keys {
            dict lappend $side $key [list [dict get $device w] [dict get $device l]]
        }
    }
    foreach key [lsort -unique [concat [dict keys $have] [dict keys $want]]] {
        set layout_sizes [expr {[dict exists $have $key] ? [dict get $have $key] : {}}]
        set netlist_sizes [expr {[dict exists $want $key] ? [dict get $want $key] : {}}]
        if {[llength $layout_sizes] != [llength $netlist_sizes]} {
            lappend found "finger count: [lrange $key 0 0] of [lrange $key 1 end] has\
                [llength $layout_sizes] in the layout and [llength $netlist_sizes] in the netlist"
            continue
        }
        if {![same_sizes $layout_sizes $netlist_sizes]} {
            lappend found "device size: [lrange $key 0 0] of [lrange $key 1 end] is\
                [lsort -unique $layout_sizes] (w l, um) in the layout and\
                [lsort -unique $netlist_sizes] in the netlist"
        }
    }
}

# Equal lists of {w l} sizes, in any order, to 1 nm
proc vt::layoutcheck::same_sizes {first second} {
    set normal {}
    foreach sizes [list $first $second] {
        set list {}
        foreach size $sizes {
            set item {}
            foreach value $size {
                lappend item [expr {$value eq "" ? "-" : [format %.3f $value]}]
            }
            lappend list $item
        }
        lappend normal [lsort $list]
    }
    return [expr {[lindex $normal 0] eq [lindex $normal 1]}]
}

# Centroid of every matched group against the common centroid
proc vt::layoutcheck::check_centroids {layout errors} {
    upvar 1 $errors found
    set groups [centroids $layout]
    if {[dict size $groups] < 2} {
        return
    }
    set all_x 0.0
    set all_y 0.0
    set total 0
    dict for {key info} $groups {
        dict with info {
            set all_x [expr {$all_x + $x * $count}]
            set all_y [expr {$all_y + $y * $count}]
            incr total $count
        }
    }
    set centre_x [expr {$all_x / $total}]
    set centre_y [expr {$all_y / $total}]
    dict for {key info} $groups {
        set dx [expr {[dict get $info x] - $centre_x}]
        set dy [expr {[dict get $info y] - $centre_y}]
        if {abs($dx) > 1.0 + 1e-6 || abs($dy) > 1.0 + 1e-6} {
            lappend found "off-centre: device of [lrange $key 1 end] has its centroid at\
                ([um [dict get $info x]], [um [dict get $info y]]) um,\
                [format %.2f $dx] and [format %.2f $dy] grid steps from the common centroid\
                ([um $centre_x], [um $centre_y]) um"
        }
    }
}

# Centroid of each matched group in internal units, with its device count
proc vt::layoutcheck::centroids {layout} {
    set groups [dict create]
    foreach device [dict get $layout devices] key [dict get $layout keys] \
            centre [dict get $layout centres] {
        if {[lindex $key 0] ne "device"} {
            continue
        }
        dict lappend groups $key $centre
    }
    set result [dict create]
    dict for {key centres} $groups {
        set sum_x 0.0
        set sum_y 0.0
        foreach centre $centres {
            set sum_x [expr {$sum_x + [lindex $centre 0]}]
            set sum_y [expr {$sum_y + [lindex $centre 1]}]
        }
        set count [llength $centres]
        dict set result $key [dict create x [expr {$sum_x / $count}] \
            y [expr {$sum_y / $count}] count $count]
    }
    return $result
}

# End dummies of every row that holds a matched device
proc vt::layoutcheck::check_dummies {layout netlist errors} {
    upvar 1 $errors found
    set dummy_nets {}
    set drains {}
    foreach device [dict get $netlist devices] {
        if {[is_dummy $device]} {
            lappend dummy_nets [lindex [nets $device] 0]
        } elseif {[dict exists $device drain]} {
            lappend drains [dict get $device drain]
        }
    }
    set dummy_nets [lsort -unique $dummy_nets]

    # Sort the devices into rows, a row being bodies whose heights overlap
    set order [lsort -real -index 0 [lmap device [dict get $layout devices] \
        centre [dict get $layout centres] {list [lindex $centre 2] [lindex $centre 3] \
            [lindex $centre 0] [lindex $centre 1] $device}]]
    set rows [dict create]
    set row ""
    set row_top ""
    foreach item $order {
        lassign $item bottom top x y device
        if {$row eq "" || $bottom >= $row_top} {
            set row $y
            set row_top $top
        } else {
            set row_top [expr {max($row_top, $top)}]
        }
        dict lappend rows $row [list $x $device]
    }
    dict for {row members} $rows {
        set members [lsort -real -index 0 $members]
        set matched 0
        foreach member $members {
            if {![is_dummy [lindex $member 1]]} {
                set matched 1
            }
        }
        if {!$matched} {
            continue
        }
        foreach side {left right} member [list [lindex $members 0] [lindex $members end]] {
            lassign $member x device
            set place "the $side end of the row at y = [um $row] um, x = [um $x] um"
            if {[is_dummy $device]} {
                set net [lindex [nets $device] 0]
                if {$net ni $dummy_nets} {
                    lappend found "dummy net: the dummy at $place is on $net, not on\
                        [join $dummy_nets { or }]"
                }
                continue
            }
            set tied [expr {[dict get $device kind] eq "fet"
                && ([dict get $device gate] in $dummy_nets
                    || [dict get $device gate] in [dict get $device ends])}]
            set on_drain 0
            foreach net [dict get $device ends] {
                if {$net in $drains} {
                    set on_drain 1
                }
            }
            if {$tied && $on_drain} {
                lappend found "dummy on drain: the tied-off device at $place shares a\
                    strip with [join [dict get $device ends] { and }]"
            } else {
                lappend found "missing dummy: $place holds a device on\
                    [join [lsort -unique [nets $device]] { and }]"
            }
        }
    }
}

# Guard ring: one closed loop of tap with metal1 and contacts around every device
proc vt::layoutcheck::check_ring {rects layout errors} {
    variable tap_layers
    variable contact_layers
    variable metal_layers
    variable contact_gap
    variable grid
    upvar 1 $errors found

    set taps {}
    set contacts {}
    foreach layer [concat {*}[dict values $tap_layers]] {
        if {[dict exists $rects $layer]} {
            lappend taps {*}[dict get $rects $layer]
        }
    }
    foreach layer [concat {*}[dict values $contact_layers]] {
        if {[dict exists $rects $layer]} {
            lappend contacts {*}[dict get $rects $layer]
        }
    }
    set ring [concat $taps $contacts]
    if {![llength $ring]} {
        lappend found "open ring: the cell holds no tap, so it has no guard ring"
        return
    }

    # Metal1 shapes that meet the ring
    set metals {}
    foreach layer $metal_layers {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach shape [dict get $rects $layer] {
            foreach piece $ring {
                if {[touch $shape $piece] || [overlap $shape $piece]} {
                    lappend metals $shape
                    break
                }
            }
        }
    }

    # Compress the plane onto the edges of the ring and its metal
    lassign [edges [concat $ring $metals]] xs ys
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set lines [expr {[llength $ys] - 1}]
    set tap_cells [mark $ring $xs $ys]
    set metal_cells [mark $metals $xs $ys]

    # Count the pieces of the ring
    set pieces [components $tap_cells $columns $lines 1]
    if {[llength $pieces] != 1} {
        lappend found "open ring: the guard ring is in [llength $pieces] separate pieces"
    }

    # Find the holes, the space that the outside cannot reach
    set outside [components $tap_cells $columns $lines 0 [list 0 0]]
    set holes {}
    foreach hole [components $tap_cells $columns $lines 0] {
        if {[lindex $hole 0] ni [lindex $outside 0]} {
            lappend holes $hole
        }
    }
    if {[llength $holes] == 0} {
        lappend found "open ring: the guard ring encloses no area, so it has a gap"
    } elseif {[llength $holes] > 1} {
        lappend found "open ring: the guard ring encloses [llength $holes] separate areas"
    }

    # Every device body wholly inside the loop, judged once the loop is whole
    if {[llength $holes] != 1} {
        set devices {}
    } else {
        set devices [dict get $layout devices]
    }
    set inside [dict create]
    foreach hole $holes {
        foreach cell $hole {
            dict set inside $cell 1
        }
    }
    foreach device $devices centre [dict get $layout centres] {
        if {$device eq ""} {
            break
        }
        lassign $centre x y low high left right
        set enclosed 1
        for {set i [locate $xs $left]} {$i <= [locate $xs [expr {$right - 0.5}]]} {incr i} {
            for {set j [locate $ys $low]} {$j <= [locate $ys [expr {$high - 0.5}]]} {incr j} {
                if {![dict exists $inside [list $i $j]]} {
                    set enclosed 0
                }
            }
        }
        if {!$enclosed} {
            lappend found "outside ring: the device at ([um $x], [um $y]) um on\
                [join [lsort -unique [nets $device]] { and }] is not enclosed by the guard ring"
        }
    }

    # Metal1 over every part of the ring
    dict for {cell value} $tap_cells {
        if {![dict exists $metal_cells $cell]} {
            lassign $cell i j
            lappend found "ring metal: the guard ring has no metal1 at\
                ([um [lindex $xs $i]], [um [lindex $ys $j]]) um"
            break
        }
    }

    # A contact within half the largest gap of every point of the ring
    #
    # The points within a distance d of a contact, taken as the larger of
    # the x and y distance, form the contact grown by d on every side, so
    # the tap must lie wholly inside the contacts grown by half the gap.
    # The distance printed is the smallest growth that covers the tap.
    if {![llength $contacts]} {
        lappend found "ring contacts: the guard ring has no contact"
        return
    }
    set reach [expr {round($contact_gap / 2.0 / $grid)}]
    if {![llength [uncovered $ring $contacts [expr {2 * $reach}]]]} {
        return
    }

    # Find the smallest growth, in half grid steps, that covers the ring
    set low [expr {2 * $reach}]
    set high $low
    while {[llength [uncovered $ring $contacts $high]]} {
        set low $high
        set high [expr {2 * $high}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[llength [uncovered $ring $contacts $middle]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex [uncovered $ring $contacts $low] 0] x y
    lappend found "ring contacts: the point ([um $x], [um $y]) um of the guard ring is\
        [um [expr {$high / 2.0}]] um from the nearest contact, so contacts are more than\
        $contact_gap um apart"
}

# Centres of the parts of the ring outside every contact grown by reach
#
# Coordinates are doubled, so reach is in half grid steps, and the centres
# are returned in grid steps.
proc vt::layoutcheck::uncovered {ring contacts reach} {
    set grown {}
    foreach contact $contacts {
        lassign $contact x1 y1 x2 y2
        lappend grown [list [expr {2 * $x1 - $reach}] [expr {2 * $y1 - $reach}] \
            [expr {2 * $x2 + $reach}] [expr {2 * $y2 + $reach}]]
    }
    set doubled [lmap shape $ring {lmap value $shape {expr {2 * $value}}}]
    lassign [edges [concat $doubled $grown]] xs ys
    set covered [mark $grown $xs $ys]
    set result {}
    dict for {cell value} [mark $doubled $xs $ys] {
        if {[dict exists $covered $cell]} {
            continue
        }
        lassign $cell i j
        lappend result [list \
            [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 4.0}] \
            [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 4.0}]]
    }
    return $result
}

# Rectangles that share area
proc vt::layoutcheck::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Sorted x and y edges of a set of rectangles
proc vt::layoutcheck::edges {shapes} {
    set xs {}
    set ys {}
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# Cells of the compressed plane that the shapes cover
proc vt::layoutcheck::mark {shapes xs ys} {
    set cells [dict create]
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set i2 [lsearch -sorted -integer -exact $xs $x2]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        set j2 [lsearch -sorted -integer -exact $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set cells [list $i $j] 1
            }
        }
    }
    return $cells
}

# Index of the plane cell that holds a coordinate
proc vt::layoutcheck::locate {edges value} {
    set index 0
    while {$index < [llength $edges] - 2 && [lindex $edges [expr {$index + 1}]] <= $value} {
        incr index
    }
    return $index
}

# Connected sets of cells that are covered (state 1) or free (state 0)
#
# Covered cells join through a shared edge and free cells through a corner
# too, so two tap pieces that meet only at a corner leave the ring open.
# With a start cell, only the set that holds it is returned.
proc vt::layoutcheck::components {covered columns lines state {start ""}} {
    set seen [dict create]
    set result {}
    if {$start ne ""} {
        set starts [list $start]
    } else {
        set starts {}
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $lines} {incr j} {
                lappend starts [list $i $j]
            }
        }
    }
    foreach cell $starts {
        if {[dict exists $seen $cell] || [dict exists $covered $cell] != $state} {
            continue
        }
        set members {}
        set queue [list $cell]
        dict set seen $cell 1
        while {[llength $queue]} {
            set queue [lassign $queue current]
            lappend members $current
            lassign $current i j
            set steps {1 0 -1 0 0 1 0 -1}
            if {$state == 0} {
                lappend steps 1 1 1 -1 -1 1 -1 -1
            }
            foreach {di dj} $steps {
                set next [list [expr {$i + $di}] [expr {$j + $dj}]]
                lassign $next ni nj
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $lines} {
                    continue
                }
                if {[dict exists $seen $next] || [dict exists $covered $next] != $state} {
                    continue
                }
                dict set seen $next 1
                lappend queue $next
            }
        }
        lappend result $members
    }
    return $result
}

# Name of the one cell that the three file names give
proc vt::layoutcheck::cell_name {mag_path ext_path spice_path} {
    set names {}
    foreach path [list $mag_path $ext_path $spice_path] extension {.mag .ext .spice} {
        if {[file extension $path] ne $extension} {
            error "cell: '$path' is not a $extension file"
        }
        lappend names [file rootname [file tail $path]]
    }
    if {[llength [lsort -unique $names]] != 1} {
        error "cell: the files name the cells [join $names {, }], not one cell"
    }
    return [lindex $names 0]
}

# Tap kind of the guard ring in the layout, p or n, or empty without a tap
proc vt::layoutcheck::tap_kind {rects} {
    variable tap_layers
    variable contact_layers
    set kinds {}
    foreach kind {p n} {
        foreach layer [concat [dict get $tap_layers $kind] [dict get $contact_layers $kind]] {
            if {[dict exists $rects $layer]} {
                lappend kinds $kind
                break
            }
        }
    }
    if {[llength $kinds] > 1} {
        error "tap: the layout holds both p-tap and n-tap, so its guard ring has no one kind"
    }
    return [lindex $kinds 0]
}

# Refuse an extraction or netlist whose tap kind is not the layout's
#
# Two cells flattened in the same second share a timestamp, so the ring's
# kind is compared instead. A p-tap ring is the substrate node B, and an
# n-tap ring is a node B of its own over its n-well. An extraction without
# a net B is left to the ports check, because an unlabelled ring gives one.
proc vt::layoutcheck::check_cell {rects layout netlist} {
    set kind [tap_kind $rects]
    if {$kind eq ""} {
        return
    }
    if {$kind eq "p" && "B" in [dict get $layout nodes]} {
        error "another cell: the layout's guard ring is p-tap, but the extraction has B\
            as a node of its own, as an n-tap ring does"
    }
    if {$kind eq "n" && [dict get $layout substrate] eq "B"} {
        error "another cell: the layout's guard ring is n-tap, but the extraction has B\
            on the substrate, as a p-tap ring does"
    }
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        set needed [expr {[string match *pfet_* $model] ? "an n-tap" : "a p-tap"}]
        if {$needed ne [expr {$kind eq "n" ? "an n-tap" : "a p-tap"}]} {
            error "another cell: the netlist holds $model, which sits in $needed ring,\
                but the layout's guard ring is $kind-tap"
        }
    }
}

# Refuse a bare ring whose tap does not close around the box that its name gives
#
# Two rings of one kind flattened in the same second share a timestamp and
# have the same port and net, so the ring's outer box is compared with the
# cell name, against which tools/ringnet.tcl holds the extraction.
proc vt::layoutcheck::check_ring_size {cell rects} {
    variable tap_layers
    variable contact_layers
    lassign [vt::read::ring_size $cell] kind width height
    set shapes {}
    foreach layer [concat [dict get $tap_layers $kind] [dict get $contact_layers $kind]] {
        if {[dict exists $rects $layer]} {
            lappend shapes {*}[dict get $rects $layer]
        }
    }
    if {![llength $shapes]} {
        set article [expr {$kind eq "n" ? "an" : "a"}]
        error "another cell: the layout holds no $kind-tap, but $cell names $article $kind-tap ring"
    }
    lassign [edges $shapes] xs ys
    set tap [expr {round($vt::read::ring_tap / $vt::read::grid)}]
    set drawn_x [expr {[lindex $xs end] - [lindex $xs 0] - 2 * $tap}]
    set drawn_y [expr {[lindex $ys end] - [lindex $ys 0] - 2 * $tap}]
    if {$drawn_x != $width || $drawn_y != $height} {
        error "another cell: the layout's ring closes around [um $drawn_x] um by\
            [um $drawn_y] um, but $cell names a ring around [um $width] um by [um $height] um"
    }
}

# Run every check on one cell, returning its errors and what it found
proc vt::layoutcheck::analyse {mag_path ext_path spice_path} {
    set cell [cell_name $mag_path $ext_path $spice_path]
    set mag [vt::read::mag $mag_path]
    set rects [dict get $mag rects]
    set layout [vt::read::ext $ext_path]
    dict set layout ports [dict get $mag ports]
    if {[dict get $layout timestamp] != [dict get $mag timestamp]} {
        error "stale: the extraction has the timestamp [dict get $layout timestamp] and the\
            layout [dict get $mag timestamp], so it was not extracted from this layout"
    }
    set netlist [vt::read::spice $spice_path]
    if {[dict get $netlist name] ne $cell} {
        error "cell: the netlist holds the subcircuit '[dict get $netlist name]', not $cell"
    }
    check_cell $rects $layout $netlist
    if {[string match vt_ring_* $cell]} {
        check_ring_size $cell $rects
    }

    # Ports must agree before nets can be compared
    set errors {}
    if {[lsort [dict get $layout ports]] ne [lsort [dict get $netlist ports]]} {
        lappend errors "ports: the layout has [lsort [dict get $layout ports]] and the\
            netlist [lsort [dict get $netlist ports]]"
    }
    set names [concat [dict get $layout nets] {*}[dict values [dict get $layout aliases]]]
    foreach port [dict get $layout ports] {
        if {$port ni $names} {
            lappend errors "ports: the port $port has no net in the extraction"
        }
    }
    resolve_aliases layout
    set ports [dict get $netlist ports]
    dict set layout keys [group [dict get $layout devices] $ports]
    dict set netlist keys [group [dict get $netlist devices] $ports]
    set centres {}
    foreach device [dict get $layout devices] {
        lappend centres [body_centre $device $rects]
    }
    dict set layout centres $centres

    check_counts $layout $netlist errors
    check_centroids $layout errors
    check_dummies $layout $netlist errors
    check_ring $rects $layout errors
    return [dict create errors $errors layout $layout netlist $netlist \
        groups [centroids $layout]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "error: usage: tclsh tools/layoutcheck.tcl CELL.mag CELL.ext CELL.spice"
        exit 1
    }
    set cell [file rootname [file tail [lindex $argv 0]]]
    if {[catch {vt::layoutcheck::analyse {*}$argv} result]} {
        puts stderr "$cell: error: $result"
        exit 1
    }
    set errors [dict get $result errors]
    foreach message $errors {
        puts stderr "$cell: $message"
    }
    if {[llength $errors]} {
        exit 1
    }
    set devices [llength [dict get $result layout devices]]
    puts "$cell: $devices devices in [dict size [dict get $result groups]] matched groups,\
        counts, centroids, dummies and ring pass"
}
