# Placement descriptions and legal sizes

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place
puts "place.test: placement descriptions and legal sizes"

# Unit count and centroid (column, row) of one device over the unit rows
proc vt::test::centroid {rows device} {
    set count 0
    set x 0
    set y 0
    set row_index 0
    foreach row $rows {
        set column 0
        foreach unit $row {
            if {$unit eq $device} {
                incr count
                incr x $column
                incr y $row_index
            }
            incr column
        }
        incr row_index
    }
    if {$count == 0} {
        return {0 {} {}}
    }
    return [list $count [expr {double($x) / $count}] [expr {double($y) / $count}]]
}

# Pair finger counts
set number 0
foreach nf {1 3 6} {
    test place-1.[incr number] "a pair of $nf fingers a device is refused" -body [list \
        vt::place::pair n 0.42 0.5 $nf 1
    ] -returnCodes error -match glob -result "nf: *multiple of 4 fingers*got $nf"
}

test place-1.4 {a pair of 4 fingers a device is accepted} -body {
    set placement [vt::place::pair n 0.42 0.5 4 1]
    list [dict get $placement nf] [dict get $placement name]
} -result {4 vt_pair_n_w0p42_l0p5_f4_r1}

test place-1.5 {a pair of 3 rows is refused} -body {
    vt::place::pair n 0.42 0.5 4 3
} -returnCodes error -match glob -result {rows: *}

# Kit minimum of W and L
test place-2.1 {the kit minimums are 0.42 um of W and 0.5 um of L} -body {
    list $vt::place::min_w $vt::place::min_l
} -result {0.42 0.5}

test place-2.2 {W just under the kit minimum is refused} -body {
    vt::place::pair n 0.415 0.5 4 1
} -returnCodes error -match glob -result {w: *kit minimum*}

test place-2.3 {L just under the kit minimum is refused} -body {
    vt::place::pair n 0.42 0.495 4 1
} -returnCodes error -match glob -result {l: *kit minimum*}

test place-2.4 {W and L exactly at the kit minimum are accepted for both kinds} -body {
    set result {}
    foreach kind {n p} {
        set placement [vt::place::pair $kind 0.42 0.5 4 1]
        lappend result [dict get $placement w] [dict get $placement l]
    }
    set result
} -result {0.42 0.5 0.42 0.5}

# Malformed sizes
set number 0
foreach param {w l} {
    foreach value {abc {} 1e} {
        set sizes [dict create w 0.42 l 0.5]
        dict set sizes $param $value
        test place-3.[incr number] "a non-numeric $param '$value' is refused" -body [list \
            vt::place::pair n [dict get $sizes w] [dict get $sizes l] 4 1
        ] -returnCodes error -match glob -result "$param: *"
    }
}

foreach param {w l} {
    set sizes [dict create w 0.42 l 0.5]
    dict set sizes $param 0.4213
    test place-3.[incr number] "an off-grid $param of 0.4213 um is refused" -body [list \
        vt::place::pair n [dict get $sizes w] [dict get $sizes l] 4 1
    ] -returnCodes error -match glob -result "$param: *5 nm grid*"
}

test place-3.[incr number] {a non-numeric finger count is refused} -body {
    vt::place::pair n 0.42 0.5 abc 1
} -returnCodes error -match glob -result {nf: *}

test place-3.[incr number] {a non-numeric ring width is refused} -body {
    vt::place::ring p abc 1
} -returnCodes error -match glob -result {width: *}

# A non-finite value passes [string is double], so it needs its own refusal.
foreach value {nan inf} {
    test place-3.[incr number] "a non-finite w '$value' is refused naming w" -body [list \
        vt::place::pair n $value 0.5 4 1
    ] -returnCodes error -match glob -result "w: *"
}

# Ring box sizes
test place-4.1 {a ring around a box of width 0 is refused} -body {
    vt::place::ring p 0 1
} -returnCodes error -match glob -result {width: *}

test place-4.2 {a ring around a box of height 0 is refused} -body {
    vt::place::ring p 1 0
} -returnCodes error -match glob -result {height: *}

test place-4.3 {a ring around a negative width is refused} -body {
    vt::place::ring n -2 1
} -returnCodes error -match glob -result {width: *}

test place-4.4 {a ring around a negative height is refused} -body {
    vt::place::ring n 1 -2
} -returnCodes error -match glob -result {height: *}

set minimum $vt::place::min_box
set under [format %.3f [expr {$minimum - 0.005}]]

test place-4.5 "a ring box width of $under um, one grid step under the minimum, is refused" -body [list \
    vt::place::ring p $under $minimum
] -returnCodes error -match glob -result "width: *"

test place-4.6 "a ring box height of $under um, one grid step under the minimum, is refused" -body [list \
    vt::place::ring p $minimum $under
] -returnCodes error -match glob -result "height: *"

test place-4.7 "a ring box of exactly $minimum um is accepted" -body {
    set placement [vt::place::ring p $minimum $minimum]
    expr {[dict get $placement width] == $minimum && [dict get $placement height] == $minimum}
} -result 1

# Kit name
test place-5.1 {a pair for the kit nokit is refused} -body {
    vt::place::pair n 0.42 0.5 4 1 nokit
} -returnCodes error -match glob -result {kit: *sky130A*nokit*}

test place-5.2 {a ring for the kit nokit is refused} -body {
    vt::place::ring p 1 1 nokit
} -returnCodes error -match glob -result {kit: *sky130A*nokit*}

test place-5.3 {an entry for the kit nokit is refused} -body {
    vt::place::entry {ring p 1 1} nokit
} -returnCodes error -match glob -result {kit: *sky130A*nokit*}

# Common-centroid rows
test place-6.1 {one row of 4 fingers a device} -body {
    vt::place::pair_rows 4 1
} -result {{D A B B A D}}

test place-6.2 {one row of 8 fingers a device} -body {
    vt::place::pair_rows 8 1
} -result {{D A B B A A B B A D}}

test place-6.3 {two rows of 4 fingers a device} -body {
    vt::place::pair_rows 4 2
} -result {{D A B D} {D B A D}}

test place-6.4 {two rows of 8 fingers a device} -body {
    vt::place::pair_rows 8 2
} -result {{D A B B A D} {D B A A B D}}

test place-6.5 {the pair placement carries its rows} -body {
    dict get [vt::place::pair p 5 2 8 2] units
} -result {{D A B B A D} {D B A A B D}}

# Centroids worked out from the rows above, as {units column row}
set number 0
foreach {nf rows expected} {
    4 1 {A {2 2.5 0.0} B {2 2.5 0.0}}
    8 1 {A {4 4.5 0.0} B {4 4.5 0.0}}
    4 2 {A {2 1.5 0.5} B {2 1.5 0.5}}
    8 2 {A {4 2.5 0.5} B {4 2.5 0.5}}
} {
    test place-7.[incr number] "units and centroids of $nf fingers in $rows row(s)" -body [list \
        apply {{nf rows} {
            set units [vt::place::pair_rows $nf $rows]
            list A [vt::test::centroid $units A] B [vt::test::centroid $units B]
        }} $nf $rows
    ] -result $expected
}

foreach nf {4 8 12 16 32} {
    foreach rows {1 2} {
        test place-7.[incr number] "A and B match in $nf fingers over $rows row(s)" -body [list \
            apply {{nf rows} {
                set units [vt::place::pair_rows $nf $rows]
                lassign [vt::test::centroid $units A] count_a x_a y_a
                lassign [vt::test::centroid $units B] count_b x_b y_b
                list $count_a $count_b [expr {abs($x_a - $x_b) < 1e-9}] \
                    [expr {abs($y_a - $y_b) < 1e-9}] [llength $units]
            }} $nf $rows
        ] -result [list [expr {$nf / 2}] [expr {$nf / 2}] 1 1 $rows]
    }
}

# Cell names
test place-8.1 {cell names of a pair and a ring} -body {
    list [dict get [vt::place::pair p 5 2 16 2] name] \
        [dict get [vt::place::ring n 37.3 12.55] name]
} -result {vt_pair_p_w5_l2_f16_r2 vt_ring_n_x37p3_y12p55}

test place-8.2 {rings of different accepted sizes get different names} -body {
    set names {}
    foreach width {1000 1000.005 1234.565 1234.57} {
        lappend names [dict get [vt::place::ring p $width 1] name]
    }
    set names
} -result {vt_ring_p_x1000_y1 vt_ring_p_x1000p005_y1 vt_ring_p_x1234p565_y1 vt_ring_p_x1234p57_y1}

# Garbled entries
test place-9.1 {an entry of an unknown primitive is refused} -body {
    vt::place::entry {transistor n 0.42 0.5 4 1}
} -returnCodes error -match glob -result {primitive: *transistor*}

test place-9.2 {a pair entry short of one argument is refused} -body {
    vt::place::entry {pair n 0.42 0.5 4}
} -returnCodes error -match glob -result {pair: *}

test place-9.3 {a pair entry with an extra argument is refused} -body {
    vt::place::entry {pair n 0.42 0.5 4 1 1}
} -returnCodes error -match glob -result {pair: *}

test place-9.4 {a ring entry short of one argument is refused} -body {
    vt::place::entry {ring p 1}
} -returnCodes error -match glob -result {ring: *}

test place-9.5 {an empty entry is refused} -body {
    vt::place::entry {}
} -returnCodes error -match glob -result {primitive: *}

test place-9.6 {a well-formed entry gives the same placement as the direct call} -body {
    expr {[vt::place::entry {pair n 5 2 16 2}] eq [vt::place::pair n 5 2 16 2]}
} -result 1

cleanupTests
