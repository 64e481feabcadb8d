# Layout check of flat cells

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
source [file join $vt::test::root tools layoutcheck.tcl]
puts "layoutcheck.test: counts, centroids, dummies and ring of flat cells"

namespace eval vt::test {
    variable layout_cases [file join $root tests cases layoutcheck]
    variable pair vt_pair_n_w0p42_l0p5_f4_r1
    variable ring contact_ring
    variable model sky130_fd_pr__nfet_g5v0d10v5
}

# Write a whole file
proc vt::test::layout_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace the line old, which must occur exactly once, by the lines of new
#
# With a layer, only that layer's section of a .mag is searched, because the
# ring rectangles repeat on every layer of the ring. An empty new deletes
# the line.
proc vt::test::layout_edit {text old new {layer ""}} {
    set lines [split $text \n]
    set first 0
    set last [expr {[llength $lines] - 1}]
    if {$layer ne ""} {
        set first [lsearch -exact $lines "<< $layer >>"]
        if {$first < 0} {
            error "edit: no $layer section"
        }
        set next [lsearch -start [expr {$first + 1}] -glob $lines "<< * >>"]
        if {$next >= 0} {
            set last [expr {$next - 1}]
        }
    }
    set hits {}
    for {set i $first} {$i <= $last} {incr i} {
        if {[lindex $lines $i] eq $old} {
            lappend hits $i
        }
    }
    if {[llength $hits] != 1} {
        error "edit: '$old' is on [llength $hits] lines, not one"
    }
    set at [lindex $hits 0]
    set replacement [expr {$new eq "" ? {} : [split $new \n]}]
    return [join [lreplace $lines $at $at {*}$replacement] \n]
}

# Reverse the order of the lines that begin with a keyword, in their own places
proc vt::test::layout_reverse {text keyword} {
    set lines [split $text \n]
    set places [lsearch -all -glob $lines "$keyword *"]
    foreach place $places record [lreverse [lmap i $places {lindex $lines $i}]] {
        lset lines $place $record
    }
    return [join $lines \n]
}

# Write a committed case with edits into a folder, returning its three paths
#
# An edit is {mag LAYER OLD NEW}, {ext OLD NEW}, {spice OLD NEW},
# {reverse device}, which turns the device records of the .ext around, or
# {cut EXTENSION COUNT}, which drops the last COUNT characters of a file. An
# empty LAYER searches the whole .mag. The files are written under the name
# cell, and sources can name another committed case for each extension.
proc vt::test::layout_variant {folder edits {cell ""} {sources {}}} {
    variable layout_cases
    variable pair
    if {$cell eq ""} {
        set cell $pair
    }
    set texts [dict create]
    foreach extension {mag ext spice} {
        set source $cell
        if {[dict exists $sources $extension]} {
            set source [dict get $sources $extension]
        }
        dict set texts $extension [slurp [file join $layout_cases $source.$extension]]
    }
    foreach edit $edits {
        switch -- [lindex $edit 0] {
            mag {
                lassign $edit extension layer old new
            }
            ext - spice {
                lassign $edit extension old new
                set layer ""
            }
            reverse {
                dict set texts ext [layout_reverse [dict get $texts ext] [lindex $edit 1]]
                continue
            }
            cut {
                lassign $edit kind extension count
                dict set texts $extension [string range [dict get $texts $extension] 0 end-$count]
                continue
            }
            default {
                error "edit: unknown file '[lindex $edit 0]'"
            }
        }
        dict set texts $extension \
            [layout_edit [dict get $texts $extension] $old $new $layer]
    }
    set paths {}
    foreach extension {mag ext spice} {
        set path [file join $folder $cell.$extension]
        layout_write $path [dict get $texts $extension]
        lappend paths $path
    }
    return $paths
}

# Give the committed paths of a case
proc vt::test::layout_paths {cell} {
    variable layout_cases
    return [lmap extension {mag ext spice} {file join $layout_cases $cell.$extension}]
}

# Run the check on a variant
proc vt::test::layout_check {folder edits {cell ""} {sources {}}} {
    return [vt::layoutcheck::analyse {*}[layout_variant $folder $edits $cell $sources]]
}

# Run the check on a variant, returning its error names or its refusal
proc vt::test::layout_outcome {folder edits {cell ""} {sources {}}} {
    if {[catch {layout_check $folder $edits $cell $sources} result]} {
        return "error: $result"
    }
    return [layout_names $result]
}

# Find the timestamp line of a committed case
proc vt::test::layout_stamp {cell extension} {
    variable layout_cases
    set text [slurp [file join $layout_cases $cell.$extension]]
    if {![regexp -line {^timestamp \d+$} $text line]} {
        error "edit: no timestamp in $cell.$extension"
    }
    return $line
}

# List the sorted error names of a result
proc vt::test::layout_names {result} {
    set names {}
    foreach message [dict get $result errors] {
        lappend names [lindex [split $message :] 0]
    }
    return [lsort -unique $names]
}

# Pick the messages of a result with one error name
proc vt::test::layout_messages {result name} {
    return [lsearch -all -inline -glob [dict get $result errors] "$name: *"]
}

# Find the .ext device record of the pair at x
proc vt::test::finger_line {x} {
    variable layout_cases
    variable pair
    set text [slurp [file join $layout_cases $pair.ext]]
    if {![regexp -line "^device msubckt \\S+ $x 0 .*\$" $text line]} {
        error "edit: no device at x = $x"
    }
    return $line
}

# Make the edits that move one finger of the pair by dx and dy internal units
#
# The device position in the .ext and the mvnmos gate rectangle (L 0.5 um,
# W 0.42 um, so 100 by 84 units) move together.
proc vt::test::move_finger {x dx dy} {
    set line [finger_line $x]
    set x1 [expr {$x + $dx}]
    set y1 $dy
    regsub " $x 0 [expr {$x + 1}] 1 " $line " $x1 $y1 [expr {$x1 + 1}] [expr {$y1 + 1}] " moved
    return [list \
        [list ext $line $moved] \
        [list mag mvnmos "rect $x 0 [expr {$x + 100}] 84" \
            "rect $x1 $y1 [expr {$x1 + 100}] [expr {$y1 + 84}]"]]
}

# Make the edits that move every finger of a device
proc vt::test::move_fingers {xs dx dy} {
    set edits {}
    foreach x $xs {
        lappend edits {*}[move_finger $x $dx $dy]
    }
    return $edits
}

# Name the fingers of the pair by their device position, in 5 nm units
set fingers_a {256 434 1324 1502}
set key_a [list device $vt::test::model DA GA S]
set key_b [list device $vt::test::model DB GB S]

# Make the edits that move fingers of the 1:4 mirror case by dx units in x
#
# Its gates are 2 um by 5 um, so 400 by 1000 units.
proc vt::test::move_mirror_fingers {xs dx} {
    variable layout_cases
    set text [slurp [file join $layout_cases vt_mirror_n_w5_l2_u1x4_r1.ext]]
    set edits {}
    foreach x $xs {
        if {![regexp -line "^device msubckt \\S+ $x 0 .*\$" $text line]} {
            error "edit: no mirror device at x = $x"
        }
        set x1 [expr {$x + $dx}]
        regsub " $x 0 [expr {$x + 1}] 1 " $line " $x1 0 [expr {$x1 + 1}] 1 " moved
        lappend edits [list ext $line $moved] \
            [list mag mvnmos "rect $x 0 [expr {$x + 400}] 1000" \
                "rect $x1 0 [expr {$x1 + 400}] 1000"]
    }
    return $edits
}

# Committed cases and the catalogue
test layoutcheck-1.1 {the base pair passes with two groups of four} -body {
    set result [vt::layoutcheck::analyse {*}[vt::test::layout_paths $vt::test::pair]]
    list [dict get $result errors] [dict get $result groups]
} -result [list {} [list $key_a {x 929.0 y 42.0 count 4} $key_b {x 929.0 y 42.0 count 4}]]

test layoutcheck-1.2 {the bare contact ring passes} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    dict get [vt::test::layout_check $work {} $vt::test::ring] errors
} -cleanup {
    file delete -force $work
} -result {}

test layoutcheck-1.3 {every catalogue cell built in build/flat passes} -body {
    set listing [vt::test::generate names]
    set cells [split [string trim [dict get $listing stdout]] \n]
    set failures {}
    foreach cell $cells {
        set paths [list \
            [file join $vt::test::root build flat $cell.mag] \
            [file join $vt::test::root build flat $cell.ext] \
            [file join $vt::test::root build spice $cell.spice]]
        if {[catch {vt::layoutcheck::analyse {*}$paths} result]} {
            lappend failures "$cell: $result"
        } elseif {[llength [dict get $result errors]]} {
            lappend failures "$cell: [join [dict get $result errors] {; }]"
        }
    }
    list [dict get $listing status] [expr {[llength $cells] > 0}] $failures
} -result {0 1 {}}

# The expected centroid is worked out from the leaf geometry, not read from
# tile/. The row is D A B B A D, so A holds units 0 and 3. Unit k starts at
# strip + L + k * pitch with a pitch of 2 * strip + 2 * L, and its gates are
# centred strip + L / 2 and 2 * strip + 1.5 * L to the right of that.
test layoutcheck-1.4 {the x centroid of device A matches the leaf geometry} -body {
    set strip 0.39
    set length 0.5
    set pitch [expr {2 * $strip + 2 * $length}]
    set sum 0.0
    foreach k {0 3} {
        set unit [expr {$strip + $length + $k * $pitch}]
        set sum [expr {$sum + $unit + $strip + $length / 2.0}]
        set sum [expr {$sum + $unit + 2 * $strip + 1.5 * $length}]
    }
    set expected [expr {$sum / 4}]
    set result [vt::layoutcheck::analyse {*}[vt::test::layout_paths $vt::test::pair]]
    set found [expr {[dict get $result groups $key_a x] * 0.005}]
    list [format %.3f $expected] [expr {abs($found - $expected) < 0.0005}]
} -result {4.645 1}

# Centroids
test layoutcheck-2.1 {device A moved right by 2 units is one step off and passes} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 2 0]]
    list [dict get $result errors] [dict get $result groups $key_a x] \
        [dict get $result groups $key_b x]
} -cleanup {
    file delete -force $work
} -result {{} 931.0 929.0}

test layoutcheck-2.2 {device A moved right by 4 units is two steps off and fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 4 0]]
    list [vt::test::layout_names $result] [llength [vt::test::layout_messages $result off-centre]]
} -cleanup {
    file delete -force $work
} -result {off-centre 2}

test layoutcheck-2.3 {device A moved right by 3 units is one and a half steps off and fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 3 0]]
    vt::test::layout_messages $result off-centre
} -cleanup {
    file delete -force $work
} -match glob -result {{off-centre: device of * 1.50 and 0.00 grid steps *} {off-centre: device of * -1.50 and 0.00 grid steps *}}

test layoutcheck-2.4 {device A moved up by 2 units is one step off and passes} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 0 2]]
    list [dict get $result errors] [dict get $result groups $key_a y] \
        [dict get $result groups $key_b y]
} -cleanup {
    file delete -force $work
} -result {{} 44.0 42.0}

test layoutcheck-2.5 {device A moved up by 2 units raises no off-centre error} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 0 2]]
    vt::test::layout_messages $result off-centre
} -cleanup {
    file delete -force $work
} -result {}

test layoutcheck-2.6 {device A moved up by 4 units is two steps off and fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_fingers $fingers_a 0 4]]
    vt::test::layout_messages $result off-centre
} -cleanup {
    file delete -force $work
} -match glob -result {{off-centre: device of * 0.00 and 2.00 grid steps *} {off-centre: device of * 0.00 and -2.00 grid steps *}}

# Moving the two diode fingers of the 1:4 mirror by d moves the common
# centroid by d/5, so A lies 4d/5 and B d/5 from it.
test layoutcheck-2.9 {the 1:4 mirror case passes} -body {
    dict get [vt::layoutcheck::analyse {*}[vt::test::layout_paths vt_mirror_n_w5_l2_u1x4_r1]] errors
} -result {}

test layoutcheck-2.10 {mirror A moved by 5 units is 4 steps off and B 1 step, so only A fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_mirror_fingers {2468 2946} 5] \
        vt_mirror_n_w5_l2_u1x4_r1]
    lmap message [vt::test::layout_messages $result off-centre] {
        regexp -inline {of \S+ (\S+) G S has its centroid .* (\S+) and (\S+) grid steps} $message
    }
} -cleanup {
    file delete -force $work
} -match glob -result {{* DA 4.00 0.00}}

test layoutcheck-2.11 {unequal errors of 8 and 2 steps are both reported, in either record order} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits [vt::test::move_mirror_fingers {2468 2946} 10]
    set result {}
    foreach order [list {} {{reverse device}}] {
        set check [vt::test::layout_check $work [concat $edits $order] vt_mirror_n_w5_l2_u1x4_r1]
        lappend result [lsort [lmap message [vt::test::layout_messages $check off-centre] {
            regexp -inline {(D[AB]) G S has its centroid .* (\S+) and \S+ grid steps} $message
        }]]
    }
    set result
} -cleanup {
    file delete -force $work
} -match glob -result {{{* DA 8.00} {* DB -2.00}} {{* DA 8.00} {* DB -2.00}}}

test layoutcheck-2.7 {A and B off centre both ways are reported in either record order} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits [vt::test::move_fingers $fingers_a 4 0]
    set forward [vt::test::layout_check $work $edits]
    set backward [vt::test::layout_check $work [concat $edits {{reverse device}}]]
    set messages [lsort [vt::test::layout_messages $forward off-centre]]
    list [llength $messages] [expr {$messages eq [lsort [dict get $backward errors]]}] \
        [lsort [lmap message $messages {regexp -inline {\S+ and \S+ grid steps} $message}]]
} -cleanup {
    file delete -force $work
} -result {2 1 {{{-2.00 and 0.00 grid steps}} {{2.00 and 0.00 grid steps}}}}

# End dummies
test layoutcheck-3.1 {a row without its left dummy fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [list \
        [list ext [vt::test::finger_line 78] ""] \
        {mag mvnmos {rect 78 0 178 84} ""}]]
    list [vt::test::layout_names $result] [vt::test::layout_messages $result "missing dummy"]
} -cleanup {
    file delete -force $work
} -match glob -result {{{finger count} {missing dummy}} {{missing dummy: the left end of the row * holds a device on DA and GA and S}}}

test layoutcheck-3.2 {a row without its right dummy fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [list \
        [list ext [vt::test::finger_line 1680] ""] \
        {mag mvnmos {rect 1680 0 1780 84} ""}]]
    list [vt::test::layout_names $result] [vt::test::layout_messages $result "missing dummy"]
} -cleanup {
    file delete -force $work
} -match glob -result {{{finger count} {missing dummy}} {{missing dummy: the right end of the row * holds a device on DA and GA and S}}}

test layoutcheck-3.3 {a left dummy with its outer strip on drain DA fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set line [vt::test::finger_line 78]
    set result [vt::test::layout_check $work [list \
        [list ext $line [string map {{"S" 0 0} {"DA" 0 0}} $line]]]]
    vt::test::layout_messages $result "dummy on drain"
} -cleanup {
    file delete -force $work
} -match glob -result {{dummy on drain: the tied-off device at the left end of the row * shares a strip with DA and S}}

test layoutcheck-3.4 {a left dummy tied to gate GA fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set line [vt::test::finger_line 78]
    set result [vt::test::layout_check $work [list \
        [list ext $line [string map {{"S"} {"GA"}} $line]]]]
    vt::test::layout_messages $result "dummy net"
} -cleanup {
    file delete -force $work
} -match glob -result {{dummy net: the dummy at the left end of the row * is on GA, not on S}}

test layoutcheck-3.5 {a right dummy tied to the bulk B fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set line [vt::test::finger_line 1680]
    set result [vt::test::layout_check $work [list \
        [list ext $line [string map {{"S"} {"B"}} $line]]]]
    vt::test::layout_messages $result "dummy net"
} -cleanup {
    file delete -force $work
} -match glob -result {{dummy net: the dummy at the right end of the row * is on B, not on S}}

# Guard ring
test layoutcheck-4.1 {a ring cut by one grid step on its right side is open} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits {}
    foreach {layer x1 x2} {
        mvpsubdiff 2019 2043  mvpsubdiff 2077 2101  mvpsubdiffcont 2043 2077
        locali 2019 2043  locali 2077 2101
        viali 2043 2077
        metal1 2019 2043  metal1 2077 2101
    } {
        lappend edits [list mag $layer "rect $x1 -688 $x2 766" \
            "rect $x1 -688 $x2 0\nrect $x1 1 $x2 766"]
    }
    set result [vt::test::layout_check $work $edits]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{open ring: the guard ring encloses no area, so it has a gap}}

test layoutcheck-4.2b {a dummy whose centre is inside but whose gate lies over the ring is outside it} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    # the gate then spans x = 1950 to 2050 and the ring's inner edge is at 2019
    set result [vt::test::layout_check $work [vt::test::move_finger 1680 270 0]]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{outside ring: the device at (10.000, 0.210) um on S is not enclosed by the guard ring}}

test layoutcheck-4.2 {a dummy moved out past the ring is outside it} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [vt::test::move_finger 1680 520 0]]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{outside ring: the device at (11.250, 0.210) um on S is not enclosed by the guard ring}}

test layoutcheck-4.3 {a ring without metal1 along its top fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {{mag metal1 {rect -282 848 2101 872} ""}}]
    vt::test::layout_names $result
} -cleanup {
    file delete -force $work
} -result {{ring metal}}

# Contact gaps on the bare ring, the bottom contact cut in two
foreach {name gap second outcome} {
    over 5.01 1702 {{ring contacts}}
    exact 5.00 1700 {}
    under 4.99 1698 {}
} {
    test layoutcheck-4.4.$name "contacts $gap um apart on the ring give '$outcome'" -setup {
        set work [vt::test::scratch layoutcheck]
    } -body {
        set result [vt::test::layout_check $work [list \
            [list mag mvpsubdiffcont {rect 33 33 2367 67} \
                "rect 33 33 700 67\nrect $second 33 2367 67"]] \
            $vt::test::ring]
        vt::test::layout_names $result
    } -cleanup {
        file delete -force $work
    } -result $outcome
}

test layoutcheck-4.5 {the contact gap error names the worst point} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {mag mvpsubdiffcont {rect 33 33 2367 67} "rect 33 33 700 67\nrect 1702 33 2367 67"}
    } $vt::test::ring]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{ring contacts: the point (6.005, 0.083) um of the guard ring is 2.505 um from the nearest contact, so contacts are more than 5.0 um apart}}

# Two unequal gaps of 6.0 um and 5.5 um, the larger one on either side
foreach {name top bottom side} {
    top 600 700 top
    bottom 700 600 bottom
} {
    test layoutcheck-4.5.$name "of two unequal contact gaps the larger one, on the $side, is reported" -setup {
        set work [vt::test::scratch layoutcheck]
    } -body {
        set result [vt::test::layout_check $work [list \
            [list mag mvpsubdiffcont {rect 33 1533 2367 1567} \
                "rect 33 1533 $top 1567\nrect 1800 1533 2367 1567"] \
            [list mag mvpsubdiffcont {rect 33 33 2367 67} \
                "rect 33 33 $bottom 67\nrect 1800 33 2367 67"]] \
            $vt::test::ring]
        set errors [dict get $result errors]
        list [llength $errors] [regexp -inline {is \S+ um} [lindex $errors 0]] \
            [expr {[regexp {\(\S+, (\S+)\) um} [lindex $errors 0] -> y] && $y > 4.0 ? "top" : "bottom"}]
    } -cleanup {
        file delete -force $work
    } -result [list 1 {{is 3.000 um}} $side]
}

test layoutcheck-4.6 {the ring read in lambda without magscale has twice the gap} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {mag {} {magscale 1 2} ""}
        {mag mvpsubdiffcont {rect 33 33 2367 67} "rect 33 33 700 67\nrect 1698 33 2367 67"}
    } $vt::test::ring]
    vt::test::layout_names $result
} -cleanup {
    file delete -force $work
} -result {{ring contacts}}

test layoutcheck-4.7 {a ring without contacts fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits {}
    foreach line {{rect 33 1533 2367 1567} {rect 33 33 67 1567}
            {rect 2333 33 2367 1567} {rect 33 33 2367 67}} {
        lappend edits [list mag mvpsubdiffcont $line ""]
    }
    dict get [vt::test::layout_check $work $edits $vt::test::ring] errors
} -cleanup {
    file delete -force $work
} -result {{ring contacts: the guard ring has no contact}}

# The left side steps inwards at y = 3.5 um, and its two pieces meet only
# at a corner, through which the inside reaches the outside.
test layoutcheck-4.8 {ring pieces that meet only at a corner leave the ring open} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits {}
    foreach layer {mvpsubdiff metal1} {
        lappend edits [list mag $layer {rect 0 100 100 1500} \
            "rect 0 100 100 700\nrect 100 700 200 1500"]
    }
    lappend edits {mag mvpsubdiffcont {rect 33 33 67 1567} "rect 33 33 67 667\nrect 133 733 167 1567"}
    dict get [vt::test::layout_check $work $edits $vt::test::ring] errors
} -cleanup {
    file delete -force $work
} -result {{open ring: the guard ring encloses no area, so it has a gap}}

test layoutcheck-4.9 {a ring in two separate halves is open} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set edits {}
    foreach layer {mvpsubdiff metal1} {
        lappend edits [list mag $layer {rect 0 1500 2400 1600} \
            "rect 0 1500 1000 1600\nrect 1001 1500 2400 1600"]
        lappend edits [list mag $layer {rect 0 0 2400 100} \
            "rect 0 0 1000 100\nrect 1001 0 2400 100"]
    }
    foreach {old new} {
        {rect 33 1533 2367 1567} "rect 33 1533 967 1567\nrect 1033 1533 2367 1567"
        {rect 33 33 2367 67} "rect 33 33 967 67\nrect 1033 33 2367 67"
    } {
        lappend edits [list mag mvpsubdiffcont $old $new]
    }
    dict get [vt::test::layout_check $work $edits $vt::test::ring] errors
} -cleanup {
    file delete -force $work
} -result {{open ring: the guard ring is in 2 separate pieces} {open ring: the guard ring encloses no area, so it has a gap}}

# The bottom side becomes a band 6 um tall with contacts along its top and
# bottom edges only, so its middle is 2.665 um from the nearest contact.
test layoutcheck-4.10 {a tall tap band with contacts only at its edges fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {mag mvpsubdiff {rect 0 0 2400 100} {rect 0 -1100 2400 100}}
        {mag metal1 {rect 0 0 2400 100} {rect 0 -1100 2400 100}}
        {mag mvpsubdiffcont {rect 33 33 2367 67} "rect 33 33 2367 67\nrect 33 -1067 2367 -1033"}
    } $vt::test::ring]
    vt::test::layout_names $result
} -cleanup {
    file delete -force $work
} -result {{ring contacts}}

# Finger counts and sizes
test layoutcheck-5.1 {one finger of A more in the layout than in the netlist fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {spice {XA4 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5} ""}
    }]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{finger count: device of sky130_fd_pr__nfet_g5v0d10v5 DA GA S has 4 in the layout and 3 in the netlist}}

test layoutcheck-5.2 {one finger of B fewer in the layout than in the netlist fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {spice {XB4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5}
            "XB4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5\nXB5 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"}
    }]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{finger count: device of sky130_fd_pr__nfet_g5v0d10v5 DB GB S has 4 in the layout and 5 in the netlist}}

test layoutcheck-5.3 {a finger of A deleted from the layout fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work [list \
        [list ext [vt::test::finger_line 1502] ""] \
        {mag mvnmos {rect 1502 0 1602 84} ""}]]
    vt::test::layout_messages $result "finger count"
} -cleanup {
    file delete -force $work
} -result {{finger count: device of sky130_fd_pr__nfet_g5v0d10v5 DA GA S has 3 in the layout and 4 in the netlist}}

test layoutcheck-5.4 {a netlist W of 0.5 um against 0.42 um drawn fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result [vt::test::layout_check $work {
        {spice {XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5}
            {XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5}}
    }]
    dict get $result errors
} -cleanup {
    file delete -force $work
} -result {{device size: device of sky130_fd_pr__nfet_g5v0d10v5 DA GA S is {0.42 0.5} (w l, um) in the layout and {0.42 0.5} {0.5 0.5} in the netlist}}

test layoutcheck-5.5 {an extracted L of 0.51 um against 0.5 um in the netlist fails} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set line [vt::test::finger_line 968]
    set result [vt::test::layout_check $work [list \
        [list ext $line [string map {l=100 l=102} $line]]]]
    vt::test::layout_names $result
} -cleanup {
    file delete -force $work
} -result {{device size}}

# Unreadable inputs
test layoutcheck-6.1 {a missing .ext is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    lassign [vt::test::layout_variant $work {}] mag ext spice
    file delete $ext
    catch {vt::layoutcheck::analyse $mag $ext $spice} message
    set message
} -cleanup {
    file delete -force $work
} -match glob -result {missing: no extraction file '*'}

test layoutcheck-6.2 {an empty .mag is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    lassign [vt::test::layout_variant $work {}] mag ext spice
    vt::test::layout_write $mag ""
    catch {vt::layoutcheck::analyse $mag $ext $spice} message
    set message
} -cleanup {
    file delete -force $work
} -match glob -result {empty: the layout file '*' holds nothing}

test layoutcheck-6.3 {an .ext record with the unknown keyword nod is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {
        {ext {cap "DA" "S" 1042.46} "cap \"DA\" \"S\" 1042.46\nnod \"DA\" 0 0 185 -372 m2"}
    }
} -cleanup {
    file delete -force $work
} -match glob -result {error: garbled: line 33 of '*' starts with unknown 'nod'}

test layoutcheck-6.4 {a .mag rectangle with three coordinates is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{mag mvnmos {rect 78 0 178 84} {rect 78 0 178}}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: garbled: line 6 of '*' is not a rectangle of a layer}

test layoutcheck-6.5 {a .mag line with an unknown keyword is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{mag {} {<< labels >>} "box 0 0 356 84\n<< labels >>"}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: garbled: line * starts with unknown 'box'}

test layoutcheck-6.6 {a .mag that places a subcell is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {
        {mag {} {<< labels >>} "use vt_nfet_w0p42_l0p5  vt_nfet_w0p42_l0p5_0\ntransform 1 0 178 0 1 0\nbox 0 0 356 84\n<< labels >>"}
    }
} -cleanup {
    file delete -force $work
} -match glob -result {error: not flat: line * places a subcell}

test layoutcheck-6.7 {a netlist line with m= is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {
        {spice {XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5}
            {XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2}}
    }
} -cleanup {
    file delete -force $work
} -match glob -result {error: multiplier: line 4 of '*' carries m=}

test layoutcheck-6.8 {an extraction for the made-up kit nokit is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{ext {tech sky130A} {tech nokit}}}
} -cleanup {
    file delete -force $work
} -result {error: tech: the extraction is for 'nokit', not sky130A}

test layoutcheck-6.9 {a layout for the made-up kit nokit is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{mag {} {tech sky130A} {tech nokit}}}
} -cleanup {
    file delete -force $work
} -result {error: tech: the layout is for 'nokit', not sky130A}

test layoutcheck-6.10 {an extraction in another unit is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{ext {scale 1000 1 500000} {scale 1000 1 1000000}}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: scale: the extraction unit is '0.01' um, not 0.005 um}

test layoutcheck-6.11 {a device record without its gate rectangle is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{mag mvnmos {rect 612 0 712 84} ""}}
} -cleanup {
    file delete -force $work
} -result {error: no body: no fet body shape at (3.060, 0.000) um}

# Inputs of another cell, stale or cut short
namespace eval vt::test {
    variable pmos_pair vt_pair_p_w0p42_l0p5_f4_r1
    variable n_ring vt_ring_n_x1_y1
    variable p_ring vt_ring_p_x1_y1
}

test layoutcheck-8.1 {the pMOS pair and the two bare rings built from the catalogue pass} -body {
    lmap cell [list $vt::test::pmos_pair $vt::test::n_ring $vt::test::p_ring] {
        dict get [vt::layoutcheck::analyse {*}[vt::test::layout_paths $cell]] errors
    }
} -result {{} {} {}}

# The pair cases come from two builds, so the layout is given the timestamp
# of the extraction, as two cells flattened in the same second have.
test layoutcheck-8.2 {a pMOS pair layout with an nMOS pair extraction is another cell} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work [list [list mag {} \
        [vt::test::layout_stamp $vt::test::pmos_pair mag] \
        [vt::test::layout_stamp $vt::test::pair ext]]] \
        $vt::test::pair [list mag $vt::test::pmos_pair]
} -cleanup {
    file delete -force $work
} -result {error: another cell: the layout's guard ring is n-tap, but the extraction has B on the substrate, as a p-tap ring does}

test layoutcheck-8.3 {an nMOS pair layout with a pMOS pair extraction is another cell} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work [list [list mag {} \
        [vt::test::layout_stamp $vt::test::pair mag] \
        [vt::test::layout_stamp $vt::test::pmos_pair ext]]] \
        $vt::test::pmos_pair [list mag $vt::test::pair]
} -cleanup {
    file delete -force $work
} -result {error: another cell: the layout's guard ring is p-tap, but the extraction has B as a node of its own, as an n-tap ring does}

# The two rings were flattened in the same second, so no edit is needed.
test layoutcheck-8.4 {an n-tap ring layout with a p-tap ring extraction is another cell} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {} $vt::test::p_ring [list mag $vt::test::n_ring]
} -cleanup {
    file delete -force $work
} -result {error: another cell: the layout's guard ring is n-tap, but the extraction has B on the substrate, as a p-tap ring does}

test layoutcheck-8.5 {a p-tap ring layout with an n-tap ring extraction is another cell} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {} $vt::test::n_ring [list mag $vt::test::p_ring]
} -cleanup {
    file delete -force $work
} -result {error: another cell: the layout's guard ring is p-tap, but the extraction has B as a node of its own, as an n-tap ring does}

test layoutcheck-8.6 {a netlist of the pair of the other kind is another cell, both ways} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set result {}
    foreach {cell other} [list $vt::test::pmos_pair $vt::test::pair \
            $vt::test::pair $vt::test::pmos_pair] {
        set header [lindex [split [vt::test::slurp \
            [file join $vt::test::layout_cases $other.spice]] \n] 1]
        lappend result [vt::test::layout_outcome $work \
            [list [list spice $header [string map [list $other $cell] $header]]] \
            $cell [list spice $other]]
    }
    set result
} -cleanup {
    file delete -force $work
} -result {{error: another cell: the netlist holds sky130_fd_pr__nfet_g5v0d10v5, which sits in a p-tap ring, but the layout's guard ring is n-tap} {error: another cell: the netlist holds sky130_fd_pr__pfet_g5v0d10v5, which sits in an n-tap ring, but the layout's guard ring is p-tap}}

test layoutcheck-8.7 {a layout with both p-tap and n-tap is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {
        {mag {} {<< labels >>} "<< mvnsubdiff >>\nrect -600 -900 -580 -880\n<< labels >>"}
    }
} -cleanup {
    file delete -force $work
} -result {error: tap: the layout holds both p-tap and n-tap, so its guard ring has no one kind}

# A bare ring of one kind under the name of another size or kind
set number 0
foreach {name message} {
    vt_ring_p_x10_y6 {another cell: the layout's ring closes around 1.000 um by 1.000 um, but vt_ring_p_x10_y6 names a ring around 10.000 um by 6.000 um}
    vt_ring_p_x1p005_y1 {another cell: the layout's ring closes around 1.000 um by 1.000 um, but vt_ring_p_x1p005_y1 names a ring around 1.005 um by 1.000 um}
    vt_ring_p_x1_y1p005 {another cell: the layout's ring closes around 1.000 um by 1.000 um, but vt_ring_p_x1_y1p005 names a ring around 1.000 um by 1.005 um}
    vt_ring_n_x1_y1 {another cell: the layout holds no n-tap, but vt_ring_n_x1_y1 names an n-tap ring}
} {
    test layoutcheck-8.13.[incr number] "the 1 um p-tap ring named $name is another cell" -setup {
        set work [vt::test::scratch layoutcheck]
    } -body {
        set ring $vt::test::p_ring
        vt::test::layout_outcome $work \
            [list [list spice ".subckt $ring B" ".subckt $name B"]] \
            $name [list mag $ring ext $ring spice $ring]
    } -cleanup {
        file delete -force $work
    } -result "error: $message"
}

foreach {name step} {newer 1 older -1} {
    test layoutcheck-8.8.$name "an extraction timestamp one second $name than the layout's is stale" -setup {
        set work [vt::test::scratch layoutcheck]
    } -body {
        set stamp [vt::test::layout_stamp $vt::test::pair ext]
        set moved "timestamp [expr {[lindex $stamp 1] + $step}]"
        vt::test::layout_outcome $work [list [list ext $stamp $moved]]
    } -cleanup {
        file delete -force $work
    } -match glob -result "error: stale: the extraction has the timestamp * and the layout *, so it was not extracted from this layout"
}

test layoutcheck-8.9 {a layout without its end marker is truncated} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{mag {} {<< end >>} ""}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: truncated: '*' does not end in '<< end >>'}

test layoutcheck-8.10 {a layout cut in the middle of a line is truncated} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{cut mag 200}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: truncated: the last line of '*' has no newline}

test layoutcheck-8.11 {a layout cut before its labels is truncated, not a ports error} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    lassign [vt::test::layout_variant $work {}] mag ext spice
    set text [vt::test::slurp $mag]
    vt::test::layout_write $mag [string range $text 0 [string first "<< labels >>" $text]-1]
    catch {vt::layoutcheck::analyse $mag $ext $spice} message
    set message
} -cleanup {
    file delete -force $work
} -match glob -result {truncated: '*' does not end in '<< end >>'}

test layoutcheck-8.12 {an extraction cut in the middle of a line is truncated} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {{cut ext 30}}
} -cleanup {
    file delete -force $work
} -match glob -result {error: truncated: the last line of '*' has no newline}

test layoutcheck-8.13 {an extraction without its substrate record is truncated} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set text [vt::test::slurp [file join $vt::test::layout_cases $vt::test::ring.ext]]
    regexp -line {^substrate .*$} $text line
    vt::test::layout_outcome $work [list [list ext $line ""]] $vt::test::ring
} -cleanup {
    file delete -force $work
} -match glob -result {error: truncated: '*' has no substrate record}

test layoutcheck-8.14 {files that name two cells are refused} -body {
    lassign [vt::test::layout_paths $vt::test::pair] mag
    lassign [vt::test::layout_paths $vt::test::pmos_pair] other ext spice
    catch {vt::layoutcheck::analyse $mag $ext $spice} message
    set message
} -result {cell: the files name the cells vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_p_w0p42_l0p5_f4_r1, vt_pair_p_w0p42_l0p5_f4_r1, not one cell}

test layoutcheck-8.15 {a netlist file that names another cell is refused} -body {
    lassign [vt::test::layout_paths $vt::test::pair] mag ext
    lassign [vt::test::layout_paths $vt::test::pmos_pair] other other spice
    catch {vt::layoutcheck::analyse $mag $ext $spice} message
    set message
} -result {cell: the files name the cells vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_p_w0p42_l0p5_f4_r1, not one cell}

test layoutcheck-8.16 {files given in the wrong order are refused} -body {
    lassign [vt::test::layout_paths $vt::test::pair] mag ext spice
    catch {vt::layoutcheck::analyse $ext $mag $spice} message
    set message
} -match glob -result {cell: '*vt_pair_n_w0p42_l0p5_f4_r1.ext' is not a .mag file}

test layoutcheck-8.17 {a netlist whose subcircuit has another name is refused} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    vt::test::layout_outcome $work {
        {spice {.subckt vt_pair_n_w0p42_l0p5_f4_r1 DA DB GA GB S B}
            {.subckt vt_pair_n_w0p42_l0p5_f4_r2 DA DB GA GB S B}}
    }
} -cleanup {
    file delete -force $work
} -result {error: cell: the netlist holds the subcircuit 'vt_pair_n_w0p42_l0p5_f4_r2', not vt_pair_n_w0p42_l0p5_f4_r1}

# The ring keeps its tap kind, so the missing label is a ports error
test layoutcheck-8.18 {a ring whose B label is gone gives a ports error, not another cell} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set text [vt::test::slurp [file join $vt::test::layout_cases $vt::test::p_ring.ext]]
    regexp -line {^substrate .*$} $text line
    vt::test::layout_outcome $work [list \
        {mag {} {flabel metal1 -41 -41 0 0 0 FreeSans 0 0 0 0 B} ""} \
        {mag {} {port 1 nsew} ""} \
        {ext {port "B" 1 -82 -82 0 0 m1} ""} \
        [list ext $line [string map {{"B"} {"VSUBS"}} $line]]] \
        $vt::test::p_ring
} -cleanup {
    file delete -force $work
} -result {ports}

# Command line

# Run the check's command line
proc vt::test::layoutcheck_command {args} {
    variable root
    return [run [info nameofexecutable] [file join $root tools layoutcheck.tcl] {*}$args]
}

test layoutcheck-7.1 {the command line passes the base pair with one summary line} -body {
    set run [vt::test::layoutcheck_command {*}[vt::test::layout_paths $vt::test::pair]]
    list [dict get $run status] [dict get $run stderr] [dict get $run stdout]
} -result {0 {} {vt_pair_n_w0p42_l0p5_f4_r1: 10 devices in 2 matched groups, counts, centroids, dummies and ring pass
}}

test layoutcheck-7.2 {the command line exits 1 with the off-centre errors on stderr} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set paths [vt::test::layout_variant $work [vt::test::move_fingers $fingers_a 4 0]]
    set run [vt::test::layoutcheck_command {*}$paths]
    set lines [split [string trim [dict get $run stderr]] \n]
    list [dict get $run status] [dict get $run stdout] [llength $lines] \
        [llength [lsearch -all -glob $lines "vt_pair_n_w0p42_l0p5_f4_r1: off-centre: *"]]
} -cleanup {
    file delete -force $work
} -result {1 {} 2 2}

test layoutcheck-7.3 {the command line refuses an unreadable input with one line} -setup {
    set work [vt::test::scratch layoutcheck]
} -body {
    set paths [vt::test::layout_variant $work {{ext {tech sky130A} {tech nokit}}}]
    set run [vt::test::layoutcheck_command {*}$paths]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -cleanup {
    file delete -force $work
} -result {1 {} {vt_pair_n_w0p42_l0p5_f4_r1: error: tech: the extraction is for 'nokit', not sky130A
}}

test layoutcheck-7.4 {the command line refuses two arguments} -body {
    set run [vt::test::layoutcheck_command a.mag a.ext]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {error: usage: tclsh tools/layoutcheck.tcl CELL.mag CELL.ext CELL.spice
}}

cleanupTests
