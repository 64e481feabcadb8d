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

# Tcl reads nan and inf as doubles, so they are refused here as well.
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
    foreach width {1000 999.995 234.565 234.57} {
        lappend names [dict get [vt::place::ring p $width 1] name]
    }
    set names
} -result {vt_ring_p_x1000_y1 vt_ring_p_x999p995_y1 vt_ring_p_x234p565_y1 vt_ring_p_x234p57_y1}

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

# Sizes are read as plain decimals, so 010 is ten and 0x10 is refused
set number 0
foreach {text value} {
    5 5.0
    0.42 0.42
    5. 5.0
    .5 0.5
    010 10.0
    0010.50 10.5
    2.0050000 2.005
    1000.005 1000.005
} {
    test place-10.[incr number] "size '$text' is read as $value" -body [list \
        vt::place::size w $text
    ] -result $value
}

foreach text {0x10 0X10 1e1 1E1 1e-1 +5 -5 { 5} {5 } {} . 1.2.3 5,5 nan inf 0b10 0o10 1_000 ５} {
    test place-10.[incr number] "size '$text' is refused naming the parameter" -body [list \
        vt::place::size w $text
    ] -returnCodes error -match glob -result "w: must be a plain decimal number of um*got '$text'"
}

foreach text {0.4213 0.0051 5.0001 1000.0049 0.001} {
    test place-10.[incr number] "size '$text' off the 5 nm grid is refused" -body [list \
        vt::place::size l $text
    ] -returnCodes error -result "l: must lie on the 5 nm grid, got $text"
}

# Counts are decimal digits only
foreach {text value} {
    4 4
    010 10
    0008 8
    128 128
    99999999999999999999999 99999999999999999999999
} {
    test place-11.[incr number] "count '$text' is read as $value" -body [list \
        vt::place::count nf $text
    ] -result $value
}

foreach text {0 00 0x10 1e1 +4 -4 { 4} {4 } {} 4.0 4. abc} {
    test place-11.[incr number] "count '$text' is refused naming the parameter" -body [list \
        vt::place::count nf $text
    ] -returnCodes error -result "nf: must be a whole decimal number of 1 or more, got '$text'"
}

# Every size and count of the MOS primitives goes through the shared parser
set number 0
foreach {primitive base count} {pair {n 5 2 16 2} nf mirror {n 5 2 2:2 1} units} {
    foreach {position param} [list 2 w 3 l 4 $count 5 rows] {
        foreach bad {0x10 1e1 +4 -4 {}} {
            set spec [lreplace [concat $primitive $base] $position $position $bad]
            test place-12.[incr number] "[list $spec] is refused naming $param" -body [list \
                vt::place::entry $spec
            ] -returnCodes error -match glob -result "$param: *"
        }
    }
}

# W from 0.42 um to 20 um, each kind naming its own latch-up rule
set number 0
foreach {kind rule diffusion tap} {n LU.2 n-diffusion p-tap p LU.3 p-diffusion n-tap} {
    test place-13.[incr number] "a $kind pair of W 20 um is accepted" -body {
        dict get [vt::place::pair $kind 20 2 4 1] name
    } -result "vt_pair_${kind}_w20_l2_f4_r1"

    test place-13.[incr number] "a $kind pair of W 20.005 um is refused naming $rule" -body [list \
        vt::place::pair $kind 20.005 2 4 1
    ] -returnCodes error -match glob \
        -result "w: 20.005 um is over the limit of 20 um a finger, set by the kit's latch-up rule\
            $rule (every point of $diffusion within 15 um of *$tap), so use more fingers of a smaller W"

    test place-13.[incr number] "a $kind mirror of W 20.005 um is refused naming $rule" -body [list \
        vt::place::mirror $kind 20.005 2 1:2 1
    ] -returnCodes error -match glob -result "w: *$rule*more fingers of a smaller W"
}

test place-13.[incr number] {the W limit is 20 um} -body {
    set vt::place::max_w
} -result 20.0

# L from 0.5 um to 20 um
test place-13.[incr number] {L of 20 um is accepted and 20.005 um refused} -body {
    list [dict get [vt::place::pair p 1 20 4 1] l] \
        [catch {vt::place::pair p 1 20.005 4 1} message] $message
} -result {20.0 1 {l: 20.005 um is over the kit maximum of 20 um for the 5 V devices}}

# Finger count of a pair
set number 0
foreach rows {1 2} {
    test place-14.[incr number] "a pair of 128 fingers a device in $rows row(s) is accepted" -body [list \
        dict get [vt::place::pair n 0.42 0.5 128 $rows] nf
    ] -result 128

    test place-14.[incr number] "a pair of 132 fingers a device in $rows row(s) is refused" -body [list \
        vt::place::pair n 0.42 0.5 132 $rows
    ] -returnCodes error -result {nf: a pair device holds at most 128 fingers, got 132}
}

test place-14.[incr number] {a pair of 400000 fingers a device is refused at once} -body {
    vt::place::pair n 1 1 400000 1
} -returnCodes error -result {nf: a pair device holds at most 128 fingers, got 400000}

test place-14.[incr number] {a finger count of 010 is ten, not eight, and so is refused} -body {
    vt::place::pair n 1 1 010 1
} -returnCodes error -match glob -result {nf: *multiple of 4 fingers*got 10}

# Row length, worked out from the leaf geometry in the test: a 0.39 um strip,
# a pitch of 2 strip + 2 L, and (units + 1) pitches plus one strip in all
proc vt::test::row_um {units l} {
    return [expr {($units + 1) * (2 * 0.39 + 2 * $l) + 0.39}]
}

# Drawn x extent of the diffusion and gates of a flat layout case, in um
proc vt::test::drawn_row {path} {
    set low ""
    set high ""
    set wanted 0
    foreach line [split [slurp $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set wanted [expr {$layer in {mvndiff mvnmos mvpdiff mvpmos}}]
        } elseif {$wanted && [regexp {^rect (-?\d+) -?\d+ (-?\d+) -?\d+$} $line -> x1 x2]} {
            if {$low eq "" || $x1 < $low} {
                set low $x1
            }
            if {$high eq "" || $x2 > $high} {
                set high $x2
            }
        }
    }
    if {$low eq ""} {
        error "layout: no diffusion in $path"
    }
    return [expr {($high - $low) * 0.005}]
}

set cases [file join $vt::test::root tests cases layoutcheck]
set number 0
foreach {cell units l length} {
    vt_pair_n_w0p42_l0p5_f4_r1 4 0.5 9.29
    vt_mirror_n_w5_l2_u1x4_r1 5 2 29.07
} {
    test place-15.[incr number] "the row length of $cell is its drawn length of $length um" -body {
        list [format %.3f [vt::place::row_length $units $l]] \
            [format %.3f [vt::test::row_um $units $l]] \
            [format %.3f [vt::test::drawn_row [file join $cases $cell.mag]]]
    } -result [lrepeat 3 [format %.3f $length]]
}

test place-15.[incr number] {the MOS leaves and the row length share one strip width and pitch} -body {
    vt::test::use leaf
    list $vt::place::strip $vt::leaf::strip [format %.3f [vt::place::pitch 1]] \
        [format %.3f [vt::leaf::pitch 1]]
} -result {0.39 0.39 2.780 2.780}

# No row can be exactly 1000 um long, because (units + 1) (78 + L/5 nm) would
# have to be 99961, a prime. The rows below are 999.99 um and 1000.02 um.
foreach {spec length} {
    {pair n 0.42 9.81 48 1} 999.99
    {pair n 0.42 9.81 96 2} 999.99
} {
    test place-15.[incr number] "[list $spec], a row of $length um, is accepted" -body {
        set placement [vt::place::entry $spec]
        set units [expr {[llength [lindex [dict get $placement units] 0]] - 2}]
        list [format %.2f [vt::test::row_um $units [dict get $placement l]]] \
            [format %.2f [vt::place::row_length $units [dict get $placement l]]]
    } -result [list $length $length]
}

foreach spec {{pair n 0.42 16.845 28 1} {pair p 0.42 16.845 56 2} {pair n 0.42 9.815 48 1}} {
    test place-15.[incr number] "[list $spec], a row over 1000 um, is refused naming nf" -body [list \
        vt::place::entry $spec
    ] -returnCodes error -match glob -result {nf: a row of * units at L * um is * um long with its dummies, over the limit of 1000 um}
}

test place-15.[incr number] {the refused row of 28 units gives its length} -body {
    vt::place::entry {pair n 0.42 16.845 28 1}
} -returnCodes error -result {nf: a row of 28 units at L 16.845 um is 1000.02 um long with its dummies, over the limit of 1000 um}

test place-15.[incr number] {a pair of 128 fingers at L 20 um is refused for its row} -body {
    vt::place::pair n 1 20 128 2
} -returnCodes error -match glob -result {nf: a row of 64 units at L 20 um is * um long*}

# Ring box at most 1000 um
set number 0
foreach param {width height} {
    test place-16.[incr number] "a ring box $param of 1000 um is accepted" -body [list \
        dict get [vt::place::ring p 1000 1000] $param
    ] -result 1000.0

    set sizes [dict create width 1 height 1]
    dict set sizes $param 1000.005
    test place-16.[incr number] "a ring box $param of 1000.005 um is refused" -body [list \
        vt::place::ring n [dict get $sizes width] [dict get $sizes height]
    ] -returnCodes error -result "$param: a ring takes an inner box of at most 1000 um, got 1000.005"
}

foreach {spec param} {{ring p 0x10 2} width {ring p 2 0x10} height {ring p 999999 1} width
        {ring n 1e1 2} width {ring n 2 +2} height {ring n 010 2} {}} {
    if {$param eq ""} {
        test place-16.[incr number] "[list $spec] is a ring of 10 um" -body [list \
            dict get [vt::place::entry $spec] name
        ] -result vt_ring_n_x10_y2
        continue
    }
    test place-16.[incr number] "[list $spec] is refused naming $param" -body [list \
        vt::place::entry $spec
    ] -returnCodes error -match glob -result "$param: *"
}

# Row pairs of a point-symmetric mirror, as units a row, inner pair first
set number 0
foreach {counts pairs expected} {
    {2 16 14} 2 {{1 4 3} {0 4 4}}
    {2 16 14} 1 {{1 8 7}}
    {2 2 6} 2 {{1 0 2} {0 1 1}}
    {2 6} 2 {{1 1} {0 2}}
    {6 2} 2 {{2 0} {1 1}}
    {4 4 4} 2 {{1 1 1} {1 1 1}}
    {2 2 2} 2 {{1 0 1} {0 1 0}}
} {
    test place-17.[incr number] "units [join $counts :] over $pairs row pair(s) a row" -body [list \
        vt::place::pair_shares $counts $pairs
    ] -result $expected
}

test place-17.[incr number] {the row pairs differ by at most one unit a row over a sweep of counts} -body {
    set faults {}
    foreach counts {{2 2} {2 4} {2 6} {2 2 2} {2 2 2 2 2 2} {2 4 6 8 10} {6 10 14} {64 64} {2 64 62}} {
        set totals [lmap share [vt::place::pair_shares $counts 2] {tcl::mathop::+ {*}$share}]
        if {abs([lindex $totals 0] - [lindex $totals 1]) > 1
                || [tcl::mathop::+ {*}$totals] * 2 != [tcl::mathop::+ {*}$counts]} {
            lappend faults "[join $counts :] $totals"
        }
    }
    set faults
} -result {}

test place-17.[incr number] {point rows put row 3 - j as row j reversed} -body {
    vt::place::point_rows {A B C} {2 2 6} 4
} -result {{D B C D} {D C A C D} {D C A C D} {D C B D}}

# The row check takes the longest of unequal rows, in either order
foreach {label first second} {
    {the longer row last} 27 28
    {the longer row first} 28 27
} {
    test place-17.[incr number] "rows of $first and $second units at L 16.845 um are refused for 28, $label" -body [list \
        vt::place::check_rows units [list \
            [concat D [lrepeat $first A] D] [concat D [lrepeat $second A] D] \
            [concat D [lrepeat $second A] D] [concat D [lrepeat $first A] D]] 16.845
    ] -returnCodes error -result {units: a row of 28 units at L 16.845 um is 1000.02 um long with its dummies, over the limit of 1000 um}
}

test place-17.[incr number] {rows of 27 and 26 units at L 16.845 um are taken} -body {
    vt::place::check_rows units [list [concat D [lrepeat 26 A] D] [concat D [lrepeat 27 A] D]] 16.845
} -result {}

cleanupTests
