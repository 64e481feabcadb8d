# Block check of the op-amp layout

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
source [file join $vt::test::root tools blockcheck.tcl]
puts "blockcheck.test: the op-amp's primitives against its schematic and sizes, and its axis"

namespace eval vt::test {
    variable opamp_cases [file join $root tests cases opampcheck]
    variable axis {XM1M2 XM3M4 XM5M6 XM7M8 XCC XRZ XM9M10 XRS}
}

# Write a whole file
proc vt::test::opamp_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Words of the Magic command for the sky130A kit
proc vt::test::opamp_magic {} {
    if {[auto_execok magic] eq ""} {
        error "magic: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        error "PDK_ROOT: no sky130A.magicrc at $rcfile"
    }
    return [list magic -dnull -noconsole -rcfile $rcfile]
}

# Draw the stand-in top cell into out/mag from the catalogue cells in build/
#
# Magic 8.3 crashes at start-up when HOME is unset, so an unset HOME is
# given an empty folder for the run.
proc vt::test::standin {out {script ""}} {
    variable root
    variable opamp_cases
    if {$script eq ""} {
        set script [file join $opamp_cases standin.tcl]
    }
    set settings [list VT_ROOT $root VT_SIZES [file join $opamp_cases sizes.tcl] \
        VT_CATALOGUE [file join $root build] VT_OUT [file join $out mag]]
    if {![info exists ::env(HOME)]} {
        file mkdir [file join $out home]
        lappend settings HOME [file join $out home]
    }
    with_env $settings {
        run {*}[opamp_magic] $script
    }
}

# Run the block check's command line
proc vt::test::blockcheck {args} {
    variable root
    return [run [info nameofexecutable] [file join $root tools blockcheck.tcl] {*}$args]
}

# Keep the layout check's result for files already checked, because every
# variant below checks the same 13 flat cells of the stand-in. The files'
# names and contents are the key, a missing file is never kept, and the
# check is restored at the end of this file.
rename vt::layoutcheck::analyse vt::layoutcheck::analyse_once
namespace eval vt::test {
    variable checked [dict create]
}
proc vt::layoutcheck::analyse {mag ext spice} {
    set key {}
    foreach path [list $mag $ext $spice] {
        if {![file isfile $path]} {
            return [analyse_once $mag $ext $spice]
        }
        lappend key [file tail $path] [vt::test::slurp $path]
    }
    if {![dict exists $vt::test::checked $key]} {
        dict set vt::test::checked $key [analyse_once $mag $ext $spice]
    }
    return [dict get $vt::test::checked $key]
}

# Build the stand-in once, flatten its primitives and write its schematic
namespace eval vt::test {
    variable base [scratch opampcheck]
    variable built [standin $base]
    variable flattened [blockcheck flatten [file join $base mag opamp.mag] \
        [file join $base flat] {*}[opamp_magic]]
    variable written [run [info nameofexecutable] [file join $root blocks opamp schematic.tcl] \
        [file join $opamp_cases sizes.tcl] [file join $base opamp.spice]]
    puts "blockcheck.test: stand-in built in $base"
}

# Lines of a use block in a top cell's text, as the first and last index
proc vt::test::use_block {lines id} {
    set first -1
    foreach line $lines index [lsearch -all $lines *] {
        if {[regexp {^use \S+\s+\*?(\S+)} $line -> found] && $found eq $id} {
            set first $index
            break
        }
    }
    if {$first < 0} {
        error "edit: no use $id"
    }
    set last $first
    while {[lindex [split [lindex $lines [expr {$last + 1}]]] 0] in {array timestamp transform box}} {
        incr last
    }
    return [list $first $last]
}

# Replace the one line equal to old, leading and trailing space aside, by new
proc vt::test::line_edit {text old new} {
    set lines [split $text \n]
    set hits [lsearch -all -exact [lmap line $lines {string trim $line}] [string trim $old]]
    if {[llength $hits] != 1} {
        error "edit: '$old' is on [llength $hits] lines, not one"
    }
    set at [lindex $hits 0]
    set replacement [expr {$new eq "" ? {} : [split $new \n]}]
    return [join [lreplace $lines $at $at {*}$replacement] \n]
}

# Edit one use block of a top cell's text
#
# An edit is {remove ID}, {copy ID NEWID}, {cell ID CELL}, {transform ID
# A B C D E F} or {drop ID FIELD}, which deletes the block's FIELD line.
proc vt::test::use_edit {text edit} {
    set lines [split $text \n]
    set rest [lassign $edit kind id]
    lassign [use_block $lines $id] first last
    set block [lrange $lines $first $last]
    switch -- $kind {
        remove {
            set block {}
        }
        copy {
            set copy $block
            lset copy 0 [regsub {\S+$} [lindex $copy 0] [lindex $rest 0]]
            lappend block {*}$copy
        }
        cell {
            lset block 0 [lreplace [lindex $block 0] 1 1 [lindex $rest 0]]
        }
        transform {
            set at [lsearch -glob $block "transform *"]
            lset block $at "transform [join $rest]"
        }
        drop {
            set block [lsearch -all -inline -not -glob $block "[lindex $rest 0] *"]
        }
        default {
            error "edit: unknown use edit '$kind'"
        }
    }
    return [join [lreplace $lines $first $last {*}$block] \n]
}

# Transform of a use in the stand-in, in the file's units
proc vt::test::base_transform {id} {
    variable base
    set lines [split [slurp [file join $base mag opamp.mag]] \n]
    lassign [use_block $lines $id] first last
    return [lrange [lsearch -inline -glob [lrange $lines $first $last] "transform *"] 1 end]
}

# Write the stand-in's top cell, schematic and sizes with edits into a folder
#
# An edit is {top OLD NEW}, {schematic OLD NEW} or {sizes OLD NEW}, which
# replace one line, or a use edit of the top cell. A top of "" takes the
# stand-in's top cell; another path takes that file instead.
proc vt::test::opamp_files {folder edits {top ""}} {
    variable base
    variable opamp_cases
    if {$top eq ""} {
        set top [file join $base mag opamp.mag]
    }
    set texts [dict create top [slurp $top] \
        schematic [slurp [file join $base opamp.spice]] \
        sizes [slurp [file join $opamp_cases sizes.tcl]]]
    foreach edit $edits {
        set kind [lindex $edit 0]
        if {$kind in {top schematic sizes}} {
            lassign $edit kind old new
            dict set texts $kind [line_edit [dict get $texts $kind] $old $new]
        } else {
            dict set texts top [use_edit [dict get $texts top] $edit]
        }
    }
    set paths {}
    foreach kind {top schematic sizes} name {opamp.mag opamp.spice sizes.tcl} {
        set path [file join $folder $name]
        opamp_write $path [dict get $texts $kind]
        lappend paths $path
    }
    return $paths
}

# Run the check in this interpreter on edited inputs, with the stand-in's flat cells
#
# Returns the errors, or the refusal prefixed with "refused: ".
proc vt::test::opamp_outcome {edits {top ""} {flat ""}} {
    variable base
    variable axis
    if {$flat eq ""} {
        set flat [file join $base flat]
    }
    set folder [scratch opampcheck]
    try {
        lassign [opamp_files $folder $edits $top] top_path schematic sizes
        if {[catch {vt::blockcheck::run $top_path $schematic $sizes $flat \
                [file join $folder spice] $axis} result]} {
            return "refused: $result"
        }
        return [dict get $result errors]
    } finally {
        file delete -force $folder
    }
}

# The stand-in as it is drawn
test blockcheck-1.1 {the stand-in is drawn, its primitives flattened and its schematic written} -body {
    list [dict get $vt::test::built status] [dict get $vt::test::flattened status] \
        [dict get $vt::test::written status] \
        [llength [split [string trim [vt::test::slurp \
            [file join $vt::test::base flat primitives.txt]]] \n]]
} -result {0 0 0 12}

test blockcheck-1.2 {the command line passes the stand-in with a line for every instance} -setup {
    set spice [vt::test::scratch opampcheck]
} -body {
    set base $vt::test::base
    set run [vt::test::blockcheck check [file join $base mag opamp.mag] \
        [file join $base opamp.spice] [file join $vt::test::opamp_cases sizes.tcl] \
        [file join $base flat] $spice {*}$vt::test::axis]
    set lines [split [string trim [dict get $run stdout]] \n]
    list [dict get $run status] [dict get $run stderr] \
        [llength [lsearch -all -glob $lines "X* vt_*: * devices in * matched groups,\
            counts, centroids, dummies and ring pass"]] \
        [lindex $lines 0] [lindex $lines end-1] [lindex $lines end]
} -cleanup {
    file delete -force $spice
} -result {0 {} 14 {opamp: 14 primitive instances and 2 other uses, 14 instances in the schematic} {axis: x = 0.0000 um, the farthest centroid of 8 instances is XM1M2's device A (DA GA S), 0.0000 um from it} {opamp: layout, schematic and sizes.tcl hold the same primitives, every primitive passes the layout check, and every axis instance is on the axis}}

test blockcheck-1.3 {the stand-in places two instances mirrored and one rotated on the axis} -body {
    lmap id {XM3M4 XM9M10 XRS XM1M2} {lrange [vt::test::base_transform $id] 0 1}
} -result {{-1 0} {-1 0} {0 1} {1 0}}

# The three views against each other
test blockcheck-2.1 {an instance in the layout that the schematic does not hold} -body {
    vt::test::opamp_outcome {
        {schematic {XBIAS IREF VBP CMFB2 IREF VSS VSS vt_mirror_p_w2_l1_u2x4x4_r2} ""}
    }
} -result {{XBIAS: extra: the layout places vt_mirror_p_w2_l1_u2x4x4_r2 as XBIAS, but the schematic has no instance XBIAS}}

test blockcheck-2.2 {an instance in the schematic that the layout does not hold} -body {
    vt::test::opamp_outcome {{remove XBIAS}}
} -result {{XBIAS: missing: the schematic places vt_mirror_p_w2_l1_u2x4x4_r2, but the layout has no use XBIAS}}

test blockcheck-2.3 {a primitive use whose name no view holds} -body {
    vt::test::opamp_outcome {{copy XBIAS XM99}}
} -result {{XM99: extra: the layout places vt_mirror_p_w2_l1_u2x4x4_r2 as XM99, but the schematic has no instance XM99}}

test blockcheck-2.4 {a size changed in the layout only} -body {
    vt::test::opamp_outcome {{cell XM13 vt_pair_n_w0p42_l0p5_f4_r2}}
} -result {{XM13: size: the layout places vt_pair_n_w0p42_l0p5_f4_r2, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r1 for cmfb1_load {pair n 0.42 0.5 4 1}}}

test blockcheck-2.5 {a size changed in the schematic only} -body {
    vt::test::opamp_outcome {
        {schematic {XM13 CMFB1 CMFB1 CMFB1 CMFB1 VSS VSS vt_pair_n_w0p42_l0p5_f4_r1}
            {XM13 CMFB1 CMFB1 CMFB1 CMFB1 VSS VSS vt_pair_n_w0p42_l0p5_f4_r2}}
    }
} -result {{XM13: size: the schematic places vt_pair_n_w0p42_l0p5_f4_r2, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r1 for cmfb1_load {pair n 0.42 0.5 4 1}}}

test blockcheck-2.6 {a size changed in sizes.tcl only fails both views} -body {
    vt::test::opamp_outcome {
        {sizes {variable cmfb1_load {pair n 0.42 0.5 4 1}} {variable cmfb1_load {pair n 0.42 0.5 4 2}}}
    }
} -result {{XM13: size: the layout places vt_pair_n_w0p42_l0p5_f4_r1, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r2 for cmfb1_load {pair n 0.42 0.5 4 2}} {XM13: size: the schematic places vt_pair_n_w0p42_l0p5_f4_r1, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r2 for cmfb1_load {pair n 0.42 0.5 4 2}}}

test blockcheck-2.7 {a size changed in the layout and the schematic alike fails both} -body {
    vt::test::opamp_outcome {
        {cell XM13 vt_pair_n_w0p42_l0p5_f4_r2}
        {schematic {XM13 CMFB1 CMFB1 CMFB1 CMFB1 VSS VSS vt_pair_n_w0p42_l0p5_f4_r1}
            {XM13 CMFB1 CMFB1 CMFB1 CMFB1 VSS VSS vt_pair_n_w0p42_l0p5_f4_r2}}
    }
} -result {{XM13: size: the layout places vt_pair_n_w0p42_l0p5_f4_r2, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r1 for cmfb1_load {pair n 0.42 0.5 4 1}} {XM13: size: the schematic places vt_pair_n_w0p42_l0p5_f4_r2, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r1 for cmfb1_load {pair n 0.42 0.5 4 1}}}

test blockcheck-2.8 {an instance used twice} -body {
    vt::test::opamp_outcome {{copy XM13 XM13}}
} -result {{XM13: used twice: the layout places XM13 2 times (vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_n_w0p42_l0p5_f4_r1)}}

test blockcheck-2.8.1 {an instance placed as an array} -body {
    vt::test::opamp_outcome {{top {use vt_pair_n_w0p42_l0p5_f4_r1  XM13}
        "use vt_pair_n_w0p42_l0p5_f4_r1  XM13\narray 0 1 3000 0 0 0"}}
} -result {{XM13: used twice: the layout places XM13 as an array of 2}}

test blockcheck-2.9 {a sizes entry that is missing} -body {
    vt::test::opamp_outcome {{sizes {variable zero {resarray 1.41 4 2:4}} ""}}
} -result {{XRZ: sizes: sizes file has no entry zero}}

test blockcheck-2.10 {a sizes entry of another primitive} -body {
    vt::test::opamp_outcome {
        {sizes {variable cmfb1_load {pair n 0.42 0.5 4 1}} {variable cmfb1_load {mirror n 0.42 0.5 1:2 1}}}
    }
} -result {{XM13: sizes: the entry cmfb1_load is a mirror, not a pair}}

test blockcheck-2.11 {an illegal sizes entry} -body {
    vt::test::opamp_outcome {
        {sizes {variable cmfb1_load {pair n 0.42 0.5 4 1}} {variable cmfb1_load {pair n 0.1 0.5 4 1}}}
    }
} -match glob -result {{XM13: sizes: sizes entry cmfb1_load 'pair n 0.1 0.5 4 1' is not a legal primitive: *}}

test blockcheck-2.12 {a layout cell that is not a canonical name} -body {
    vt::test::opamp_outcome {{cell XM13 vt_pair_n_w0p420_l0p5_f4_r1}}
} -match glob -result {{XM13: size: the layout places vt_pair_n_w0p420_l0p5_f4_r1, but sizes.tcl gives vt_pair_n_w0p42_l0p5_f4_r1 for cmfb1_load {pair n 0.42 0.5 4 1}} {XM13: cell: 'vt_pair_n_w0p420_l0p5_f4_r1' is not a canonical name, *}}

test blockcheck-2.13 {an instance of the schematic writer's table that no view holds} -body {
    vt::test::opamp_outcome {
        {remove XBIAS}
        {schematic {XBIAS IREF VBP CMFB2 IREF VSS VSS vt_mirror_p_w2_l1_u2x4x4_r2} ""}
    }
} -result {{XBIAS: missing: sizes.tcl sizes XBIAS (bias), but neither the schematic nor the layout places it}}

# Centroids against the axis, from the stand-in
test blockcheck-3.1 {the stand-in with the displaced-pair patch fails off-centre on the command line} -setup {
    set work [vt::test::scratch opampcheck]
    file copy [file join $vt::test::opamp_cases standin.tcl] [file join $work standin.tcl]
    exec patch -s -p1 -d $work < [file join $vt::test::opamp_cases displaced_pair.patch]
} -body {
    set drawn [vt::test::standin $work [file join $work standin.tcl]]
    set base $vt::test::base
    set run [vt::test::blockcheck check [file join $work mag opamp.mag] \
        [file join $base opamp.spice] [file join $vt::test::opamp_cases sizes.tcl] \
        [file join $base flat] [file join $work spice] {*}$vt::test::axis]
    list [dict get $drawn status] [dict get $run status] [dict get $run stderr]
} -cleanup {
    file delete -force $work
} -result {0 1 {error: XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um
error: XM1M2: off-centre: device B (DB GB S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um
opamp: the block check failed with 2 errors
}}

test blockcheck-3.2 {the input pair one grid step left of the axis} -body {
    set transform [vt::test::base_transform XM1M2]
    lset transform 2 [expr {[lindex $transform 2] - 1}]
    vt::test::opamp_outcome [list [list transform XM1M2 {*}$transform]]
} -result {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = -0.0050 um in the op-amp, 0.0050 um left of the axis at x = 0.0000 um} {XM1M2: off-centre: device B (DB GB S) has its centroid at x = -0.0050 um in the op-amp, 0.0050 um left of the axis at x = 0.0000 um}}

# The loads are drawn mirrored, so their offset is +929 units
test blockcheck-3.3 {the mirrored loads drawn without their mirror} -body {
    set transform [vt::test::base_transform XM3M4]
    lset transform 0 1
    vt::test::opamp_outcome [list [list transform XM3M4 {*}$transform]]
} -result {{XM3M4: off-centre: device A (DA GA S) has its centroid at x = 5.7300 um in the op-amp, 5.7300 um right of the axis at x = 0.0000 um} {XM3M4: off-centre: device B (DB GB S) has its centroid at x = 5.7300 um in the op-amp, 5.7300 um right of the axis at x = 0.0000 um}}

test blockcheck-3.4 {the input pair drawn mirrored at its own offset} -body {
    set transform [vt::test::base_transform XM1M2]
    lset transform 0 -1
    vt::test::opamp_outcome [list [list transform XM1M2 {*}$transform]]
} -result {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = -9.2900 um in the op-amp, 9.2900 um left of the axis at x = 0.0000 um} {XM1M2: off-centre: device B (DB GB S) has its centroid at x = -9.2900 um in the op-amp, 9.2900 um left of the axis at x = 0.0000 um}}

# The rotated sense resistors sit on the axis by their centroid's y (35 units)
test blockcheck-3.5 {the rotated sense resistors drawn without their rotation} -body {
    lassign [vt::test::base_transform XRS] a b c d e f
    vt::test::opamp_outcome [list [list transform XRS 1 0 $c 0 1 $f]]
} -result {{XRS: off-centre: device A (RA_N RA_P) has its centroid at x = 3.0000 um in the op-amp, 3.0000 um right of the axis at x = 0.0000 um} {XRS: off-centre: device B (RB_N RB_P) has its centroid at x = 3.0000 um in the op-amp, 3.0000 um right of the axis at x = 0.0000 um}}

# Paint one grid step or two beyond the frame's right edge
proc vt::test::widen {steps} {
    variable base
    lassign [dict get [vt::blockcheck::read_top [file join $base mag opamp.mag]] box] x1 y1 x2 y2
    return [list [list top {<< metal1 >>} \
        "<< metal1 >>\nrect $x2 $y1 [expr {$x2 + $steps}] [expr {$y1 + 1}]"]]
}

test blockcheck-3.6 {a frame one grid step wider on the right moves the axis half a step} -body {
    vt::test::opamp_outcome [vt::test::widen 1]
} -result {}

test blockcheck-3.7 {a frame two grid steps wider on the right moves the axis one step} -body {
    set errors [vt::test::opamp_outcome [vt::test::widen 2]]
    list [llength $errors] [lindex $errors 0] \
        [llength [lsearch -all -glob $errors "*: off-centre: * 0.0050 um left of the axis at x = 0.0050 um"]]
} -result {17 {XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0000 um in the op-amp, 0.0050 um left of the axis at x = 0.0050 um} 17}

test blockcheck-3.8 {an instance far from the axis passes when it is not an axis instance} -body {
    set transform [vt::test::base_transform XM13]
    lset transform 2 [expr {[lindex $transform 2] + 1}]
    vt::test::opamp_outcome [list [list transform XM13 {*}$transform]]
} -result {}

# Centroids against the axis, from made-up instances
#
# The top cell is 200 units wide from -100, so its axis is x = 0, and each
# instance holds one device whose centroid is at x y in the cell.
proc vt::test::axis_case {width instances} {
    set uses {}
    set groups [dict create]
    foreach {id transform x y} $instances {
        lappend uses [dict create cell vt_pair_n_w1_l1_f4_r1 id $id line 1 array "" \
            transform $transform box {0 0 10 10}]
        dict set groups $id [dict create [list device model DA GA S] \
            [dict create x $x y $y count 2]]
    }
    set top [dict create name opamp uses $uses box [list -100 0 [expr {$width - 100}] 10] \
        timestamp 1]
    return [vt::blockcheck::check_axis $top $groups [dict keys $groups]]
}

test blockcheck-4.1 {a centroid exactly on the axis passes} -body {
    vt::test::axis_case 200 {XM1M2 {1 0 -50 0 1 0} 50 0}
} -result {{} {0.0 XM1M2 {device A (DA GA S)}}}

test blockcheck-4.2 {a centroid one grid step right or left of the axis fails} -body {
    list [lindex [vt::test::axis_case 200 {XM1M2 {1 0 -50 0 1 0} 51 0}] 0] \
        [lindex [vt::test::axis_case 200 {XM1M2 {1 0 -50 0 1 0} 49 0}] 0]
} -result {{{XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um}} {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = -0.0050 um in the op-amp, 0.0050 um left of the axis at x = 0.0000 um}}}

test blockcheck-4.3 {a centroid half a grid step from the axis passes, on either side} -body {
    list [vt::test::axis_case 201 {XM1M2 {1 0 -50 0 1 0} 50 0}] \
        [vt::test::axis_case 199 {XM1M2 {1 0 -50 0 1 0} 50 0}]
} -result {{{} {0.5 XM1M2 {device A (DA GA S)}}} {{} {0.5 XM1M2 {device A (DA GA S)}}}}

test blockcheck-4.4 {a centroid just under one grid step from the axis passes} -body {
    lindex [vt::test::axis_case 200 {XM1M2 {1 0 -50 0 1 0} 50.999 0}] 0
} -result {}

test blockcheck-4.5 {a mirrored transform puts the centroid at the offset less x} -body {
    list [lindex [vt::test::axis_case 200 {XM1M2 {-1 0 50 0 1 0} 50 0}] 0] \
        [lindex [vt::test::axis_case 200 {XM1M2 {-1 0 51 0 1 0} 50 0}] 0] \
        [lindex [vt::test::axis_case 200 {XM1M2 {1 0 50 0 -1 0} 50 0}] 0]
} -result {{} {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um}} {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.5000 um in the op-amp, 0.5000 um right of the axis at x = 0.0000 um}}}

test blockcheck-4.6 {a rotated transform takes x from the centroid's y} -body {
    list [lindex [vt::test::axis_case 200 {XM1M2 {0 1 -20 -1 0 0} 999 20}] 0] \
        [lindex [vt::test::axis_case 200 {XM1M2 {0 -1 20 1 0 0} 999 20}] 0] \
        [lindex [vt::test::axis_case 200 {XM1M2 {0 1 -20 -1 0 0} 999 21}] 0]
} -result {{} {} {{XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um}}}

test blockcheck-4.7 {the farthest centroid is found in either order} -body {
    list [lindex [vt::test::axis_case 200 {XM1M2 {1 0 0 0 1 0} 0.25 0 XM3M4 {1 0 0 0 1 0} -0.5 0}] 1] \
        [lindex [vt::test::axis_case 200 {XM3M4 {1 0 0 0 1 0} -0.5 0 XM1M2 {1 0 0 0 1 0} 0.25 0}] 1]
} -result {{0.5 XM3M4 {device A (DA GA S)}} {0.5 XM3M4 {device A (DA GA S)}}}

test blockcheck-4.8 {an axis instance placed as an array is not measured} -body {
    set top [dict create name opamp box {-100 0 100 10} timestamp 1 uses [list \
        [dict create cell vt_pair_n_w1_l1_f4_r1 id XM1M2 line 1 array {0 1 10 0 0 0} \
            transform {1 0 -50 0 1 0} box {0 0 10 10}]]]
    set groups [dict create XM1M2 [dict create {device model DA GA S} {x 50 y 0 count 2}]]
    lindex [vt::blockcheck::check_axis $top $groups XM1M2] 0
} -result {{XM1M2: axis: not measured, because XM1M2 is placed as an array}}

test blockcheck-4.9 {the device of a capacitor and a resistor array is named by its letter} -body {
    list [vt::blockcheck::device_name {device model CBB CBT}] \
        [vt::blockcheck::device_name {device model RC_N RC_P}] \
        [vt::blockcheck::device_name {device model DC G S}] \
        [vt::blockcheck::device_name {device model S}]
} -result {{device B (CBB CBT)} {device C (RC_N RC_P)} {device C (DC G S)} {device of S}}

# Read the committed frame with edits, returning its box and primitives or its refusal
#
# An edit is {line OLD NEW}, {cut COUNT}, which drops the last COUNT
# characters, or a use edit.
proc vt::test::frame {edits} {
    variable opamp_cases
    set text [slurp [file join $opamp_cases frame.mag]]
    foreach edit $edits {
        switch -- [lindex $edit 0] {
            cut { set text [string range $text 0 end-[lindex $edit 1]] }
            line { set text [line_edit $text {*}[lrange $edit 1 end]] }
            default { set text [use_edit $text $edit] }
        }
    }
    set folder [scratch opampcheck]
    try {
        set path [file join $folder opamp.mag]
        opamp_write $path $text
        if {[catch {vt::blockcheck::read_top $path} top]} {
            return "refused: [string map [list $folder FOLDER] $top]"
        }
        return [list [dict get $top box] [lmap item [vt::blockcheck::primitives $top] {
            lrange $item 0 1
        }]]
    } finally {
        file delete -force $folder
    }
}

test blockcheck-5.1 {the box of a top cell holds its paint, a mirrored use and an array} -body {
    vt::test::frame {}
} -result {{-1172 -1200 1432 972} {{XM1M2 vt_pair_n_w0p42_l0p5_f4_r1}}}

test blockcheck-5.2 {an array that steps left reaches less far right} -body {
    vt::test::frame {{line {array 0 2 100 0 0 0} {array 0 2 -100 0 0 0}}}
} -result {{-1172 -1200 1232 972} {{XM1M2 vt_pair_n_w0p42_l0p5_f4_r1}}}

test blockcheck-5.3 {a mirrored array reaches left from its offset} -body {
    vt::test::frame {{line {transform 1 0 1150 0 1 -1200} {transform -1 0 1150 0 1 -1200}}}
} -result {{-1172 -1200 1211 972} {{XM1M2 vt_pair_n_w0p42_l0p5_f4_r1}}}

test blockcheck-5.4 {a top cell in lambda is read in 5 nm units} -body {
    vt::test::frame {{line {magscale 1 2} {magscale 1 1}}}
} -result {{-2344 -2400 2864 1944} {{XM1M2 vt_pair_n_w0p42_l0p5_f4_r1}}}

test blockcheck-5.5 {a locked use is read under its own name} -body {
    vt::test::frame {{line {use vt_pair_n_w0p42_l0p5_f4_r1  XM1M2} {use vt_pair_n_w0p42_l0p5_f4_r1 *XM1M2}}}
} -result {{-1172 -1200 1432 972} {{XM1M2 vt_pair_n_w0p42_l0p5_f4_r1}}}

set number 0
foreach {name edits message} {
    {a use without a transform} {{drop XM1M2 transform}}
        {layout: garbled: the use XM1M2 of vt_pair_n_w0p42_l0p5_f4_r1 on line 10 of 'FOLDER/opamp.mag' has no transform}
    {a use without a box} {{drop XM1M2 box}}
        {layout: garbled: the use XM1M2 of vt_pair_n_w0p42_l0p5_f4_r1 on line 10 of 'FOLDER/opamp.mag' has no box}
    {a use with two transforms} {{line {transform -1 0 929 0 1 100} "transform -1 0 929 0 1 100\ntransform 1 0 0 0 1 0"}}
        {layout: garbled: line 13 of 'FOLDER/opamp.mag' is a second transform of the use XM1M2}
    {a transform that scales} {{line {transform -1 0 929 0 1 100} {transform -2 0 929 0 1 100}}}
        {layout: garbled: line 12 of 'FOLDER/opamp.mag' is not a Manhattan transform}
    {a transform that shears} {{line {transform -1 0 929 0 1 100} {transform -1 1 929 0 1 100}}}
        {layout: garbled: line 12 of 'FOLDER/opamp.mag' is not a Manhattan transform}
    {a transform that folds} {{line {transform -1 0 929 0 1 100} {transform 1 0 929 1 0 100}}}
        {layout: garbled: line 12 of 'FOLDER/opamp.mag' is not a Manhattan transform}
    {a transform with a word} {{line {transform -1 0 929 0 1 100} {transform -1 0 nine 0 1 100}}}
        {layout: garbled: line 12 of 'FOLDER/opamp.mag' has 'nine' in its transform}
    {a transform with five values} {{line {transform -1 0 929 0 1 100} {transform -1 0 929 0 1}}}
        {layout: garbled: line 12 of 'FOLDER/opamp.mag' holds 5 values after transform, not 6}
    {a transform outside a use} {{line {<< labels >>} "<< labels >>\ntransform 1 0 0 0 1 0"}}
        {layout: garbled: line 20 of 'FOLDER/opamp.mag' has a transform outside a use}
    {a use line without a name} {{line {use vt_pair_n_w0p42_l0p5_f4_r1  XM1M2} {use vt_pair_n_w0p42_l0p5_f4_r1}}}
        {layout: garbled: line 10 of 'FOLDER/opamp.mag' is not 'use CELL ID'}
    {no use line} {{remove XM1M2} {remove vt_ptap_corner_0}}
        {layout: no use: 'FOLDER/opamp.mag' places no cell}
    {an unknown keyword} {{line {port 1 nsew} {pin 1 nsew}}}
        {layout: garbled: line 21 of 'FOLDER/opamp.mag' starts with unknown 'pin'}
    {a rectangle with a word} {{line {rect -1000 0 -800 600} {rect -1000 0 -800 six}}}
        {layout: garbled: line 8 of 'FOLDER/opamp.mag' has 'six' in its rect}
    {no end marker} {{line {<< end >>} ""}}
        {layout: truncated: 'FOLDER/opamp.mag' does not end in '<< end >>'}
    {a last line cut short} {{cut 4}}
        {layout: truncated: the last line of 'FOLDER/opamp.mag' has no newline}
    {no magic line} {{line magic ""}}
        {layout: garbled: 'FOLDER/opamp.mag' does not begin with the line magic}
    {another kit} {{line {tech sky130A} {tech gf180mcuD}}}
        {layout: tech: the layout is for 'gf180mcuD', not sky130A}
    {no timestamp} {{line {timestamp 1700000100} ""}}
        {layout: garbled: 'FOLDER/opamp.mag' has no timestamp}
    {a magscale of nothing} {{line {magscale 1 2} {magscale 0 2}}}
        {layout: scale: the layout has magscale '0 2', which is not a whole number of 5 nm steps}
} {
    test blockcheck-5.6.[incr number] "a top cell with $name is refused" -body {
        vt::test::frame $edits
    } -result "refused: $message"
}

# Run the check on the stand-in with other files in place of some of its inputs
#
# Inputs is a dict of top, schematic, sizes and flat paths.
proc vt::test::opamp_with {inputs} {
    variable base
    variable opamp_cases
    variable axis
    set paths [dict merge [dict create top [file join $base mag opamp.mag] \
        schematic [file join $base opamp.spice] sizes [file join $opamp_cases sizes.tcl] \
        flat [file join $base flat]] $inputs]
    set spice [scratch opampcheck]
    try {
        if {[catch {vt::blockcheck::run [dict get $paths top] [dict get $paths schematic] \
                [dict get $paths sizes] [dict get $paths flat] $spice $axis} result]} {
            return "refused: $result"
        }
        return [dict get $result errors]
    } finally {
        file delete -force $spice
    }
}

test blockcheck-5.7 {a missing top cell is refused} -body {
    vt::test::opamp_with [list top [file join $vt::test::opamp_cases nothing.mag]]
} -match glob -result {refused: layout: missing: no layout file '*nothing.mag'}

test blockcheck-5.8 {an empty top cell is refused} -setup {
    set work [vt::test::scratch opampcheck]
    vt::test::opamp_write [file join $work opamp.mag] ""
} -body {
    vt::test::opamp_with [list top [file join $work opamp.mag]]
} -cleanup {
    file delete -force $work
} -match glob -result {refused: layout: empty: the layout file '*opamp.mag' holds nothing}

# The schematic and sizes.tcl
foreach {number name edits message} {
    1 {no subcircuit opamp} {{schematic {.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS}
        {.subckt opamp2 INP INN OUTP OUTN VOCM IREF VDD VSS}}}
        {refused: schematic: garbled: '*opamp.spice' holds no subcircuit opamp}
    2 {no end of the subcircuit opamp} {{schematic {.ends opamp} ""}}
        {refused: schematic: garbled: '*opamp.spice' does not end the subcircuit opamp}
    3 {a device that is not a primitive instance} {{schematic {.ends opamp} "R1 OUTP OUTN 10k\n.ends opamp"}}
        {refused: schematic: garbled: line * of '*opamp.spice' is not an instance of a primitive}
    4 {an instance named twice} {{schematic {.ends opamp}
        "XM13 CMFB1 CMFB1 CMFB1 CMFB1 VSS VSS vt_pair_n_w0p42_l0p5_f4_r1\n.ends opamp"}}
        {refused: schematic: garbled: line * of '*opamp.spice' is a second instance XM13}
    5 {an instance without a subcircuit} {{schematic {.ends opamp} "XM99 l=1\n.ends opamp"}}
        {refused: schematic: garbled: line * of '*opamp.spice' names no subcircuit}
} {
    test blockcheck-6.$number "a schematic with $name is refused" -body {
        vt::test::opamp_outcome $edits
    } -match glob -result $message
}

test blockcheck-6.6 {a sizes file that does not load is refused} -body {
    vt::test::opamp_outcome [list [list sizes {variable zero {resarray 1.41 4 2:4}} \
        "variable zero \{resarray 1.41 4 2:4"]]
} -match glob -result {refused: sizes: sizes file *sizes.tcl does not load: *}

test blockcheck-6.7 {a sizes file without its namespace is refused} -body {
    vt::test::opamp_outcome [list [list sizes "namespace eval sizes \{" "namespace eval other \{"]]
} -match glob -result {refused: sizes: sizes file *sizes.tcl defines no namespace sizes}

test blockcheck-6.8 {a missing schematic is refused} -body {
    vt::test::opamp_with [list schematic [file join $vt::test::opamp_cases nothing.spice]]
} -match glob -result {refused: schematic: missing: no schematic file '*nothing.spice'}

test blockcheck-6.9 {a missing sizes file is refused} -body {
    vt::test::opamp_with [list sizes [file join $vt::test::opamp_cases nothing.tcl]]
} -match glob -result {refused: sizes: no sizes file *nothing.tcl}

# The flat cells
proc vt::test::flat_copy {work} {
    variable base
    set flat [file join $work flat]
    file mkdir $flat
    foreach path [glob [file join $base flat *.mag] [file join $base flat *.ext]] {
        file copy $path $flat
    }
    return $flat
}

test blockcheck-7.1 {a primitive that was not flattened fails its instance} -setup {
    set work [vt::test::scratch opampcheck]
    set flat [vt::test::flat_copy $work]
    file delete [file join $flat vt_pair_p_w0p42_l0p5_f4_r1.ext]
} -body {
    vt::test::opamp_with [list flat $flat]
} -cleanup {
    file delete -force $work
} -match glob -result {{XM1M2: missing: no extraction file '*vt_pair_p_w0p42_l0p5_f4_r1.ext'} {XM1M2: axis: not measured, because its layout check did not run}}

test blockcheck-7.2 {a flat layout and extraction of two runs fail their instance} -setup {
    set work [vt::test::scratch opampcheck]
    set flat [vt::test::flat_copy $work]
    set path [file join $flat vt_pair_p_w0p42_l0p5_f4_r1.mag]
    set text [vt::test::slurp $path]
    regexp -line {^timestamp (\d+)$} $text line stamp
    vt::test::opamp_write $path [vt::test::line_edit $text $line "timestamp [incr stamp]"]
} -body {
    vt::test::opamp_with [list flat $flat]
} -cleanup {
    file delete -force $work
} -match glob -result {{XM1M2: stale: the extraction has the timestamp * and the layout *, so it was not extracted from this layout} {XM1M2: axis: not measured, because its layout check did not run}}

test blockcheck-7.3 {a fault inside a primitive is named by its instance} -setup {
    set work [vt::test::scratch opampcheck]
    set flat [vt::test::flat_copy $work]
    set path [file join $flat vt_pair_n_w0p42_l0p5_f4_r1.mag]
    vt::test::opamp_write $path [vt::test::line_edit [vt::test::slurp $path] {port 1 nsew} ""]
} -body {
    vt::test::opamp_with [list flat $flat]
} -cleanup {
    file delete -force $work
} -result {{XM13: ports: the layout has B DB GA GB S and the netlist B DA DB GA GB S}}

# Flattening
proc vt::test::frame_folder {work edits} {
    variable opamp_cases
    set folder [file join $work mag]
    file mkdir $folder
    set text [slurp [file join $opamp_cases frame.mag]]
    foreach edit $edits {
        set text [use_edit $text $edit]
    }
    opamp_write [file join $folder opamp.mag] $text
    return [file join $folder opamp.mag]
}

test blockcheck-8.1 {a Magic that crashes fails the flatten and writes no list} -setup {
    set work [vt::test::scratch opampcheck]
    set top [vt::test::frame_folder $work {}]
} -body {
    set run [vt::test::blockcheck flatten $top [file join $work flat] sh -c {kill -SEGV $$}]
    list [dict get $run status] [dict get $run stderr] \
        [file exists [file join $work flat primitives.txt]]
} -cleanup {
    file delete -force $work
} -result {1 {error: flatten: vt_pair_n_w0p42_l0p5_f4_r1: Magic was killed by SIGSEGV
} 0}

test blockcheck-8.2 {a Magic that writes nothing fails the flatten} -setup {
    set work [vt::test::scratch opampcheck]
    set top [vt::test::frame_folder $work {}]
} -body {
    set run [vt::test::blockcheck flatten $top [file join $work flat] true]
    list [dict get $run status] [dict get $run stderr] \
        [file exists [file join $work flat primitives.txt]]
} -cleanup {
    file delete -force $work
} -result {1 {error: flatten: vt_pair_n_w0p42_l0p5_f4_r1: Magic exited normally but wrote no vt_pair_n_w0p42_l0p5_f4_r1.mag
} 0}

test blockcheck-8.3 {a primitive whose layout is not beside the top cell fails the flatten} -setup {
    set work [vt::test::scratch opampcheck]
    set top [vt::test::frame_folder $work {}]
} -body {
    set run [vt::test::blockcheck flatten $top [file join $work flat] {*}[vt::test::opamp_magic]]
    list [dict get $run status] [dict get $run stderr] \
        [file exists [file join $work flat primitives.txt]]
} -cleanup {
    file delete -force $work
} -match glob -result {1 {error: flatten: vt_pair_n_w0p42_l0p5_f4_r1: Magic exited with status 1 (*error: missing: no layout 'vt_pair_n_w0p42_l0p5_f4_r1.mag' in *)
} 0}

test blockcheck-8.4 {a top cell without a primitive is refused by the flatten} -setup {
    set work [vt::test::scratch opampcheck]
    set top [vt::test::frame_folder $work {{remove XM1M2}}]
} -body {
    set run [vt::test::blockcheck flatten $top [file join $work flat] true]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -cleanup {
    file delete -force $work
} -match glob -result {1 {} {error: layout: no primitive: '*opamp.mag' places no primitive cell
}}

# Command line
test blockcheck-9.1 {the command line refuses a check without its folders} -body {
    set run [vt::test::blockcheck check a.mag a.spice sizes.tcl]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {error: usage: tclsh tools/blockcheck.tcl check TOP.mag SCHEMATIC SIZES FLAT SPICE AXIS-INSTANCE... | flatten TOP.mag FLAT MAGIC-COMMAND...
}}

test blockcheck-9.2 {the command line refuses an axis instance that the op-amp does not hold} -body {
    set base $vt::test::base
    set run [vt::test::blockcheck check [file join $base mag opamp.mag] \
        [file join $base opamp.spice] [file join $vt::test::opamp_cases sizes.tcl] \
        [file join $base flat] [file join $base spice] XM1M2 XM1M3]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result {1 {} {error: usage: the axis instance XM1M3 is not an instance of the op-amp
}}

test blockcheck-9.3 {the command line refuses an unknown command} -body {
    set run [vt::test::blockcheck run]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {error: usage: tclsh tools/blockcheck.tcl check *}}

test blockcheck-9.4 {the command line fails a refused input with one line} -body {
    set base $vt::test::base
    set run [vt::test::blockcheck check [file join $base mag nothing.mag] \
        [file join $base opamp.spice] [file join $vt::test::opamp_cases sizes.tcl] \
        [file join $base flat] [file join $base spice] {*}$vt::test::axis]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -match glob -result {1 {} {error: layout: missing: no layout file '*nothing.mag'
}}

rename vt::layoutcheck::analyse {}
rename vt::layoutcheck::analyse_once vt::layoutcheck::analyse
file delete -force $vt::test::base
cleanupTests
