# Command-line generators

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place catalogue cellname
puts "generate.test: netlist and layout generators from the command line"

# Status, stdout and whether stderr is one error line naming the parameter
proc vt::test::refusal {run param} {
    set line [regexp "^error: $param: \[^\n\]*\n\$" [dict get $run stderr]]
    return [list [dict get $run status] [dict get $run stdout] $line]
}

# Catalogue queries
test generate-1.1 {names lists exactly the catalogue cells} -body {
    set run [vt::test::generate names]
    list [dict get $run status] [split [string trimright [dict get $run stdout] \n] \n] \
        [dict get $run stderr]
} -result [list 0 [vt::catalogue::names] {}]

set number 0
foreach name [vt::catalogue::names] {
    test generate-2.[incr number] "spec $name round-trips" -body {
        set run [vt::test::generate spec $name]
        set spec [string trimright [dict get $run stdout] \n]
        list [dict get $run status] [expr {$spec eq [vt::catalogue::spec $name]}] \
            [dict get [vt::place::entry $spec] name]
    } -result [list 0 1 $name]
}

test generate-2.[incr number] {spec of a cell outside the catalogue is read from its name} -body {
    set run [vt::test::generate spec vt_ring_p_x2_y2]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result [list 0 "ring p 2 2\n" {}]

test generate-2.[incr number] {spec of a garbled name is refused} -body {
    vt::test::refusal [vt::test::generate spec vt_ring_p_x2] cell
} -result {1 {} 1}

# Accepted netlist
test generate-3.1 {an accepted pair writes its netlist and prints its path} -setup {
    set out [vt::test::scratch generate]
} -body {
    set run [vt::test::generate netlist $out pair n 0.42 0.5 4 1]
    set path [file join $out vt_pair_n_w0p42_l0p5_f4_r1.spice]
    list [dict get $run status] [expr {[dict get $run stdout] eq "$path\n"}] \
        [dict get $run stderr] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {0 1 {} vt_pair_n_w0p42_l0p5_f4_r1.spice}

# Leading zeros are decimal, never octal
set number 1
foreach {spec name size} {
    {pair n 010 1 4 1} vt_pair_n_w10_l1_f4_r1 {w=10 l=1}
    {pair n 5 0010.5 4 1} vt_pair_n_w5_l10p5_f4_r1 {w=5 l=10.5}
    {pair n 5 1 004 01} vt_pair_n_w5_l1_f4_r1 {w=5 l=1}
    {mirror n 1 1 1:010 1} vt_mirror_n_w1_l1_u1x10_r1 {w=1 l=1}
    {ring p 010 2} vt_ring_p_x10_y2 {}
    {caparray 010 2:010} vt_caparray_s10_u2x10 {w=10 l=10}
    {resarray 1.41 010 02:4} vt_resarray_w1p41_l10_u2x4 {l=10}
} {
    test generate-3.[incr number] "netlist [list $spec] reads its leading zeros as decimal" -setup {
        set out [vt::test::scratch generate]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        set path [file join $out $name.spice]
        set sizes {}
        if {[file isfile $path]} {
            foreach line [split [vt::test::slurp $path] \n] {
                if {[string index $line 0] eq "X"} {
                    lappend sizes [join [regexp -all -inline {\m[wl]=\S+} $line]]
                }
            }
        }
        list [dict get $run status] [dict get $run stderr] [vt::test::contents $out] \
            [lsort -unique $sizes]
    } -cleanup {
        file delete -force $out
    } -result [list 0 {} [list $name.spice] [expr {$size eq "" ? {} : [list $size]}]]
}

test generate-3.[incr number] {the mirror of 1:010 units holds 2 diode and 20 output fingers} -setup {
    set out [vt::test::scratch generate]
} -body {
    vt::test::generate netlist $out mirror n 1 1 1:010 1
    set text [vt::test::slurp [file join $out vt_mirror_n_w1_l1_u1x10_r1.spice]]
    list [llength [regexp -all -inline -line {^XA[0-9]+ } $text]] \
        [llength [regexp -all -inline -line {^XB[0-9]+ } $text]]
} -cleanup {
    file delete -force $out
} -result {2 20}

# Refused sizes and entries, with the parameter that each error must name
set under [format %.3f [expr {$vt::place::min_box - 0.005}]]
set refusals [list \
    {pair n 0.42 0.5 1 1} nf \
    {pair n 0.42 0.5 3 1} nf \
    {pair n 0.42 0.5 6 1} nf \
    {pair n 0.415 0.5 4 1} w \
    {pair n 0.42 0.495 4 1} l \
    {pair n abc 0.5 4 1} w \
    {pair n {} 0.5 4 1} w \
    {pair n 1e 0.5 4 1} w \
    {pair n 0.42 abc 4 1} l \
    {pair n 0.4213 0.5 4 1} w \
    {pair n 0.42 0.4213 4 1} l \
    {ring p 0 0} width \
    {ring p 1 0} height \
    {ring p -2 1} width \
    {ring p 1 -2} height \
    [list ring p $under 1] width \
    [list ring p 1 $under] height \
    {transistor n 0.42 0.5 4 1} primitive \
    {pair n 0.42 0.5 4} pair \
    {ring p 1} ring \
]

set number 0
foreach {spec param} $refusals {
    test generate-4.[incr number] "netlist [list $spec] is refused naming $param" -setup {
        set out [vt::test::scratch generate]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list {*}[vt::test::refusal $run $param] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result {1 {} 1 {}}
}

# Hexadecimal, exponents, signs, spaces and empty values in every size and count
set malformed {}
foreach {base positions} {
    {pair n 5 2 16 2} {2 w 3 l 4 nf 5 rows}
    {mirror n 5 2 2:2 1} {2 w 3 l 5 rows}
    {ring p 10 6} {2 width 3 height}
    {caparray 5 2:8} {1 side}
    {resarray 1.41 4 2:4} {1 w 2 l}
} {
    foreach {position param} $positions {
        foreach bad {0x10 1e1 +4 -4 { 4} {}} {
            lappend malformed [lreplace $base $position $position $bad] $param
        }
    }
}
foreach {base position param} {
    {mirror n 5 2 2:2 1} 4 units
    {caparray 5 2:8} 2 counts
    {resarray 1.41 4 2:4} 3 counts
} {
    foreach bad {0x2:2 2:0x2 1e1:2 +2:2 2:-2 { 2:2} {2: 2}} {
        lappend malformed [lreplace $base $position $position $bad] $param
    }
}

foreach {spec param} $malformed {
    test generate-4.[incr number] "netlist [list $spec] is refused naming $param" -setup {
        set out [vt::test::scratch generate]
    } -body {
        set run [vt::test::generate netlist $out {*}$spec]
        list {*}[vt::test::refusal $run $param] [vt::test::contents $out]
    } -cleanup {
        file delete -force $out
    } -result {1 {} 1 {}}
}

# Each bound exactly, and just past it
set bounds {
    {pair n 20 2 4 1} vt_pair_n_w20_l2_f4_r1 {}
    {pair p 20 2 4 1} vt_pair_p_w20_l2_f4_r1 {}
    {pair n 20.005 2 4 1} w {w: 20.005 um is over the limit of 20 um a finger, set by the kit's latch-up rule LU.2 (every point of n-diffusion within 15 um of a p-tap), so use more fingers of a smaller W}
    {pair p 20.005 2 4 1} w {w: 20.005 um is over the limit of 20 um a finger, set by the kit's latch-up rule LU.3 (every point of p-diffusion within 15 um of an n-tap), so use more fingers of a smaller W}
    {mirror p 20.005 2 1:2 1} w {w: 20.005 um is over the limit of 20 um a finger, set by the kit's latch-up rule LU.3 (every point of p-diffusion within 15 um of an n-tap), so use more fingers of a smaller W}
    {pair n 1 20 4 1} vt_pair_n_w1_l20_f4_r1 {}
    {pair n 1 20.005 4 1} l {l: 20.005 um is over the kit maximum of 20 um for the 5 V devices}
    {pair n 0.42 0.5 128 1} vt_pair_n_w0p42_l0p5_f128_r1 {}
    {pair n 0.42 0.5 132 1} nf {nf: a pair device holds at most 128 fingers, got 132}
    {pair n 1 1 400000 1} nf {nf: a pair device holds at most 128 fingers, got 400000}
    {pair n 0.42 9.81 48 1} vt_pair_n_w0p42_l9p81_f48_r1 {}
    {pair n 0.42 16.845 28 1} nf {nf: a row of 28 units at L 16.845 um is 1000.02 um long with its dummies, over the limit of 1000 um}
    {mirror n 1 1 64:64 1} vt_mirror_n_w1_l1_u64x64_r1 {}
    {mirror n 1 1 65:2 1} units {units: a mirror device holds at most 64 units, got 65 in 65:2}
    {mirror n 1 1 2:65 1} units {units: a mirror device holds at most 64 units, got 65 in 2:65}
    {mirror n 1 1 64:64:2 1} units {units: a mirror holds at most 128 units in all, got 130 in 64:64:2}
    {mirror n 0.42 9.81 24:24 1} vt_mirror_n_w0p42_l9p81_u24x24_r1 {}
    {mirror n 0.42 16.845 14:14 1} units {units: a row of 28 units at L 16.845 um is 1000.02 um long with its dummies, over the limit of 1000 um}
    {ring p 1000 1000} vt_ring_p_x1000_y1000 {}
    {ring p 1000.005 1} width {width: a ring takes an inner box of at most 1000 um, got 1000.005}
    {ring n 1 1000.005} height {height: a ring takes an inner box of at most 1000 um, got 1000.005}
    {ring p 999999 1} width {width: a ring takes an inner box of at most 1000 um, got 999999}
    {caparray 30 128:128} vt_caparray_s30_u128x128 {}
    {caparray 30.005 2:2} side {side: 30.005 um is over the kit maximum of 30 um for cap_mim_m3_1}
    {caparray 2 130:128} counts {counts: an array holds at most 256 units, got 258 in 130:128}
    {resarray 0.35 100 64:64} vt_resarray_w0p35_l100_u64x64 {}
    {resarray 0.35 100.005 2:2} l {l: 100.005 um is over the maximum of 100 um for a res_high_po segment}
    {resarray 0.35 1 66:2} counts {counts: a resistor holds at most 64 segments, got 66 in 66:2}
    {resarray 0.35 1 64:64:2} counts {counts: an array holds at most 128 segments in all, got 130 in 64:64:2}
}
foreach {spec outcome message} $bounds {
    if {$message eq ""} {
        test generate-4.[incr number] "netlist [list $spec] at a bound is written" -setup {
            set out [vt::test::scratch generate]
        } -body {
            set run [vt::test::generate netlist $out {*}$spec]
            list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
        } -cleanup {
            file delete -force $out
        } -result [list 0 {} [list $outcome.spice]]
    } else {
        test generate-4.[incr number] "netlist [list $spec] past a bound is refused naming $outcome" -setup {
            set out [vt::test::scratch generate]
        } -body {
            set run [vt::test::generate netlist $out {*}$spec]
            list [dict get $run status] [dict get $run stdout] [dict get $run stderr] \
                [vt::test::contents $out]
        } -cleanup {
            file delete -force $out
        } -result [list 1 {} "error: $message\n" {}]
    }
}

# Kit name
test generate-4.[incr number] {a netlist for the kit nokit is refused} -setup {
    set out [vt::test::scratch generate]
} -body {
    set run [vt::test::generate --kit nokit netlist $out pair n 0.42 0.5 4 1]
    list {*}[vt::test::refusal $run kit] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 {} 1 {}}

test generate-4.[incr number] {names for the kit nokit fails} -body {
    vt::test::refusal [vt::test::generate --kit nokit names] kit
} -result {1 {} 1}

test generate-4.[incr number] {names with PDK=nokit in the environment fails} -body {
    vt::test::with_env {PDK nokit} {
        set run [vt::test::run [info nameofexecutable] [file join $vt::test::tile generate.tcl] names]
    }
    vt::test::refusal $run kit
} -result {1 {} 1}

# Output folder, written whole or not at all
set usage {(usage: tclsh tile/generate.tcl netlist OUTDIR PRIMITIVE ARGS)}
set pair_name vt_pair_n_w5_l2_f16_r2

test generate-7.1 {a netlist whose path is a folder is refused and leaves no partial file} -setup {
    set out [vt::test::scratch generate]
    file mkdir [file join $out $pair_name.spice]
} -body {
    set run [vt::test::generate netlist $out pair n 5 2 16 2]
    list [dict get $run status] [dict get $run stdout] \
        [string match "error: outdir: '*$pair_name.spice' is a folder, *\n" [dict get $run stderr]] \
        [llength [split [string trimright [dict get $run stderr] \n] \n]] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result [list 1 {} 1 1 [list $pair_name.spice]]

test generate-7.2 {an OUTDIR that is a file is refused and nothing is written} -setup {
    set out [vt::test::scratch generate]
    close [open [file join $out taken] w]
} -body {
    set run [vt::test::generate netlist [file join $out taken] pair n 5 2 16 2]
    list [dict get $run status] [dict get $run stdout] \
        [string match "error: outdir: '*taken' is a file, not a folder\n" [dict get $run stderr]] \
        [vt::test::contents $out] [file size [file join $out taken]]
} -cleanup {
    file delete -force $out
} -result {1 {} 1 taken 0}

test generate-7.3 {an OUTDIR below a file is refused and nothing is written} -setup {
    set out [vt::test::scratch generate]
    close [open [file join $out taken] w]
} -body {
    set run [vt::test::generate netlist [file join $out taken sub] pair n 5 2 16 2]
    list [dict get $run status] \
        [string match "error: outdir: '*taken' is a file, not a folder\n" [dict get $run stderr]] \
        [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 1 taken}

# A partial file that is a link to the full device makes the write itself fail
test generate-7.4 {a write that fails for want of space leaves no partial file} -setup {
    set out [vt::test::scratch generate]
    if {![file exists /dev/full]} {
        error "/dev/full: not present, so the failing write cannot be made"
    }
    file link -symbolic [file join $out $pair_name.spice.partial] /dev/full
} -body {
    set run [vt::test::generate netlist $out pair n 5 2 16 2]
    set path [file join $out $pair_name.spice]
    list [dict get $run status] [dict get $run stdout] \
        [expr {[dict get $run stderr] eq "error: outdir: cannot write '$path': no space left on device\n"}] \
        [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 {} 1 {}}

test generate-7.5 {an OUTDIR that does not exist yet is made} -setup {
    set out [vt::test::scratch generate]
} -body {
    set run [vt::test::generate netlist [file join $out a b] pair n 5 2 16 2]
    list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result [list 0 {} [list a [file join a b] [file join a b $pair_name.spice]]]

# A missing OUTDIR, found from a primitive name in its place
set number 5
foreach arguments {
    {pair n 5 2 16 2}
    {ring p 1 1}
    {caparray 10 2:8}
    {}
} {
    test generate-7.[incr number] "netlist [list $arguments] says that the output folder is missing" -setup {
        set out [vt::test::scratch generate]
        set here [pwd]
        cd $out
    } -body {
        set run [vt::test::generate netlist {*}$arguments]
        list [dict get $run status] [dict get $run stdout] [dict get $run stderr] \
            [vt::test::contents $out]
    } -cleanup {
        cd $here
        file delete -force $out
    } -result [list 1 {} "error: outdir: the output folder is missing $usage\n" {}]
}

test generate-7.[incr number] {a folder named after a primitive can still be the OUTDIR} -setup {
    set out [vt::test::scratch generate]
    set here [pwd]
    cd $out
} -body {
    set run [vt::test::generate netlist ring ring p 1 1]
    list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
} -cleanup {
    cd $here
    file delete -force $out
} -result [list 0 {} [list ring [file join ring vt_ring_p_x1_y1.spice]]]

test generate-7.[incr number] {netlist OUTDIR without a primitive gives the usage} -setup {
    set out [vt::test::scratch generate]
} -body {
    set run [vt::test::generate netlist $out]
    list [dict get $run status] [dict get $run stderr] [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result [list 1 "error: primitive: the primitive is missing $usage\n" {}]

# Magic refusals
set number 0
foreach {spec param} {
    {pair n 0.42 0.5 1 1} nf
    {pair n 0.42 0.5 3 1} nf
    {pair n 0.42 0.5 6 1} nf
    {pair n 0.415 0.5 4 1} w
    {pair p 0.42 0.495 4 1} l
    {pair n abc 0.5 4 1} w
    {ring p 0 1} width
    {ring n 1 -2} height
    {ring p 0x10 2} width
    {pair n 20.005 2 4 1} w
    {pair p 0.42 0.5 132 1} nf
    {mirror n 0.42 16.845 14:14 1} units
} {
    test generate-5.[incr number] "Magic refuses [list $spec] and writes no layout" -setup {
        set out [vt::test::scratch magic]
    } -body {
        lassign [vt::test::magic $spec $out sky130A] status output
        list [expr {$status != 0}] [regexp -line "^error: $param: " $output] \
            [vt::test::layout_files $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 {}}
}

test generate-5.[incr number] {Magic refuses the kit nokit and writes nothing} -setup {
    set out [vt::test::scratch magic]
} -body {
    lassign [vt::test::magic {ring p 1 1} $out nokit] status output
    list [expr {$status != 0}] [regexp -line {^error: kit: } $output] \
        [vt::test::contents $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

# Magic settings that are unset or empty
foreach {name state message} {
    VT_SPEC unset {VT_SPEC: must hold a primitive and its sizes, such as "pair n 5 2 16 2", but it is not set}
    VT_SPEC empty {VT_SPEC: must hold a primitive and its sizes, such as "pair n 5 2 16 2", but it is empty}
    VT_OUT unset {VT_OUT: must hold the output folder, such as build, but it is not set}
    VT_OUT empty {VT_OUT: must hold the output folder, such as build, but it is empty}
} {
    test generate-5.[incr number] "Magic names $name when it is $state and writes nothing" -setup {
        set out [vt::test::scratch magic]
        set here [pwd]
        cd $out
    } -body {
        set settings [dict create VT_SPEC {ring p 1 1} VT_OUT $out PDK sky130A]
        set unset {}
        if {$state eq "unset"} {
            dict unset settings $name
            lappend unset $name
        } else {
            dict set settings $name ""
        }
        lassign [vt::test::magic_with $settings $unset] status output
        list [expr {$status != 0}] [regexp -line -- "^error: [string map {. \\.} $message]\$" $output] \
            [vt::test::contents $out]
    } -cleanup {
        cd $here
        file delete -force $out
    } -result {1 1 {}}
}

# Magic build of the smallest ring
test generate-6.1 {Magic builds the smallest ring into mag/ and gds/} -setup {
    set out [vt::test::scratch magic]
} -body {
    lassign [vt::test::magic {ring p 1 1} $out sky130A] status output
    set mag [file join $out mag vt_ring_p_x1_y1.mag]
    set gds [file join $out gds vt_ring_p_x1_y1.gds]
    list $status [file isfile $mag] [expr {[file isfile $gds] && [file size $gds] > 0}]
} -cleanup {
    file delete -force $out
} -result {0 1 1}

# An L that is an odd number of grid steps would put the gate centre half a
# step off the grid, so both generators must build one.
test generate-6.2 {the netlist and layout generators both build L = 0.505 um} -setup {
    set out [vt::test::scratch magic]
} -body {
    set spec {pair n 0.42 0.505 4 1}
    set run [vt::test::generate netlist [file join $out spice] {*}$spec]
    lassign [vt::test::magic $spec $out sky130A] status output
    set netlist [dict get $run status]
    set built [expr {[file isfile [file join $out gds vt_pair_n_w0p42_l0p505_f4_r1.gds]]}]
    if {$netlist == 0 && $status == 0 && $built} {
        set result built
    } elseif {$netlist != 0 && $status != 0 && !$built
              && [string match "error: l: *" [dict get $run stderr]]
              && [regexp -line {^error: l: } $output]} {
        set result refused
    } else {
        set result "netlist status $netlist, layout status $status:\
            [lindex [split [string trim $output] \n] end]"
    }
    set result
} -cleanup {
    file delete -force $out
} -result built

# Cell names read back into specs
test generate-7.1 {every catalogue name is read back into its catalogue entry} -body {
    set faults {}
    foreach name [vt::catalogue::names] {
        set spec [vt::cellname::spec $name]
        if {$spec ne [vt::catalogue::spec $name]} {
            lappend faults "$name gives [list $spec]"
        }
    }
    set faults
} -result {}

set number 1
foreach {name spec} {
    vt_pair_p_w3_l1_f8_r2 {pair p 3 1 8 2}
    vt_mirror_n_w1_l1_u2x6_r1 {mirror n 1 1 2:6 1}
    vt_caparray_s4p5_u4x4 {caparray 4.5 4:4}
    vt_resarray_w2p85_l1p5_u2x2x4 {resarray 2.85 1.5 2:2:4}
    vt_ring_p_x2_y3p005 {ring p 2 3.005}
} {
    test generate-7.[incr number] "$name, outside the catalogue, is read as [list $spec]" -body {
        set run [vt::test::generate spec $name]
        set back [vt::test::generate name {*}$spec]
        list [lsearch -exact [vt::catalogue::names] $name] [dict get $run status] \
            [dict get $run stdout] [dict get $run stderr] [dict get $back stdout]
    } -result [list -1 0 "$spec\n" {} "$name\n"]
}

# Names that are refused, each with one line
foreach {label name} {
    {a trailing zero (w0p420)} vt_pair_n_w0p420_l0p5_f4_r1
    {a leading zero in a size} vt_pair_n_w05_l0p5_f4_r1
    {a leading zero in a unit count} vt_mirror_n_w5_l2_u01x4_r1
    {a leading zero read as octal} vt_ring_p_x010_y2
    {a whole size written with p0} vt_caparray_s10p0_u2x8
    {fields out of order} vt_pair_n_l0p5_w0p42_f4_r1
    {an unknown primitive} vt_fet_n_w0p42_l0p5_f4_r1
    {no primitive} vt__w0p42_l0p5_f4_r1
    {an illegal finger count (f6)} vt_pair_n_w0p42_l0p5_f6_r1
    {an illegal kind} vt_pair_x_w0p42_l0p5_f4_r1
    {an illegal mirror ratio (u1x3)} vt_mirror_n_w5_l2_u1x3_r1
    {a side under the kit minimum} vt_caparray_s1p995_u2x2
    {a resistor width the kit does not offer} vt_resarray_w1_l4_u2x4
    {a ring box under 1 um} vt_ring_p_x0p995_y1
    {a missing field} vt_pair_n_w0p42_l0p5_f4
    {an extra field} vt_pair_n_w0p42_l0p5_f4_r1_r1
    {a decimal point} vt_pair_n_w0.42_l0p5_f4_r1
    {a p with no decimals} vt_pair_n_w0p_l0p5_f4_r1
    {a single count} vt_caparray_s10_u8
    {a trailing space} "vt_ring_p_x1_y1 "
    {capitals} VT_RING_P_X1_Y1
    {a garbled name} vt_ring_p_x1_y1%x
    {an empty name} ""
} {
    test generate-7.[incr number] "a name with $label is refused with one line" -body {
        vt::test::refusal [vt::test::generate spec $name] cell
    } -result {1 {} 1}
}

test generate-7.[incr number] {spec with no name is refused with one line} -body {
    vt::test::refusal [vt::test::generate spec] spec
} -result {1 {} 1}

test generate-7.[incr number] {spec with two names is refused with one line} -body {
    vt::test::refusal [vt::test::generate spec vt_ring_p_x1_y1 vt_ring_n_x1_y1] spec
} -result {1 {} 1}

test generate-7.[incr number] {spec of a legal name for the kit nokit is refused} -body {
    vt::test::refusal [vt::test::generate --kit nokit spec vt_ring_p_x2_y2] kit
} -result {1 {} 1}

# Cell names of specs
test generate-8.1 {name prints the cell name of a legal spec} -body {
    set run [vt::test::generate name mirror n 5 2 1:4 1]
    list [dict get $run status] [dict get $run stdout] [dict get $run stderr]
} -result [list 0 "vt_mirror_n_w5_l2_u1x4_r1\n" {}]

set number 1
foreach {spec param} {
    {pair n 0.42 0.5 6 1} nf
    {mirror n 5 2 1:3 1} units
    {ring p 0.995 1} width
    {transistor n 0.42 0.5 4 1} primitive
    {} name
} {
    test generate-8.[incr number] "name [list $spec] is refused naming $param" -body {
        vt::test::refusal [vt::test::generate name {*}$spec] $param
    } -result {1 {} 1}
}

# One cell drawn, checked and signed off with make cell
#
# The runs clear the make variables of any make that runs these tests, so
# that its flags and job server do not reach the nested make.
proc vt::test::make_cell {args} {
    variable root
    set home {}
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        set home [scratch home]
    }
    try {
        set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL]
        if {$home ne ""} {
            lappend command HOME=$home
        }
        return [run {*}$command make --no-print-directory -C $root cell {*}$args]
    } finally {
        if {$home ne ""} {
            file delete -force $home
        }
    }
}

# Paths of built files, apart from the sign-off logs
proc vt::test::built {} {
    variable root
    set result {}
    foreach folder {gds mag spice flat log} {
        set path [file join $root build $folder]
        if {[file isdirectory $path]} {
            foreach item [contents $path] {
                lappend result [file join $folder $item]
            }
        }
    }
    return $result
}

test generate-9.1 {make cell draws, checks and signs off a cell outside the catalogue} -setup {
    set name vt_pair_n_w0p5_l0p5_f4_r1
    foreach path [list gds/$name.gds mag/$name.mag spice/$name.spice flat/$name.ext flat/$name.mag] {
        file delete [file join $vt::test::root build $path]
    }
} -body {
    puts "generate.test: make cell SPEC=\"pair n 0.5 0.5 4 1\""
    set run [vt::test::make_cell {SPEC=pair n 0.5 0.5 4 1}]
    set built {}
    foreach path [list gds/$name.gds spice/$name.spice flat/$name.ext flat/$name.mag] {
        lappend built [file isfile [file join $vt::test::root build $path]]
    }
    set last [lindex [split [string trimright [dict get $run stdout] \n] \n] end]
    if {[dict get $run status] != 0} {
        puts [dict get $run stdout]
        puts [dict get $run stderr]
    }
    list [lsearch -exact [vt::catalogue::names] $name] [dict get $run status] $last $built
} -result {-1 0 vt_pair_n_w0p5_l0p5_f4_r1 {1 1 1 1}}

test generate-9.2 {make cell refuses an illegal spec with one line and builds nothing} -body {
    set before [vt::test::built]
    set run [vt::test::make_cell {SPEC=pair n 0.5 0.5 6 1}]
    set lines {}
    foreach line [split [string trimright [dict get $run stderr] \n] \n] {
        if {![string match "make: \\*\\*\\* *" $line]} {
            lappend lines $line
        }
    }
    list [expr {[dict get $run status] != 0}] [dict get $run stdout] [llength $lines] \
        [string match "error: nf: *" [lindex $lines 0]] [expr {[vt::test::built] eq $before}]
} -result {1 {} 1 1 1}

test generate-9.3 {make cell with no SPEC prints a usage line and fails} -body {
    set run [vt::test::make_cell]
    list [expr {[dict get $run status] != 0}] [dict get $run stdout] \
        [string match "usage: make cell SPEC=*" [dict get $run stderr]]
} -result {1 {} 1}

cleanupTests
