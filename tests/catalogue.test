# Catalogue against the sign-off configuration

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place catalogue
puts "catalogue.test: catalogue cells and signoff/tiles.toml"

# Read an array of strings from one table of a TOML file
#
# Only the layout used by the sign-off files is read: a key on its own line
# in a [table], with "strings" and commas up to the closing bracket, and
# comments after a '#'. Anything else in the array is refused.
proc vt::test::toml_strings {path table key} {
    if {![file isfile $path]} {
        error "toml: no file $path"
    }
    set current ""
    set body ""
    set open 0
    set found 0
    foreach line [split [slurp $path] \n] {
        if {$open} {
            append body \n $line
            if {[string first "\]" [regsub {#.*$} $line {}]] >= 0} {
                set open 0
            }
            continue
        }
        if {[regexp {^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            set current $name
            continue
        }
        if {$current eq $table && [regexp "^\\s*$key\\s*=\\s*(\\\[.*)\$" $line -> rest]} {
            incr found
            set body $rest
            if {[string first "\]" [regsub {#.*$} $rest {}]] < 0} {
                set open 1
            }
        }
    }
    if {$found != 1} {
        error "toml: $found '$key' arrays in \[$table\] of $path"
    }
    if {$open} {
        error "toml: '$key' in $path has no closing bracket"
    }

    # Drop comments, then read strings and commas only
    set text [regsub -all -line {#.*$} $body {}]
    if {![regexp {^\s*\[((?:\s*"[^"\\]*"\s*,)*\s*(?:"[^"\\]*")?\s*)\]\s*$} $text -> items]} {
        error "toml: '$key' in $path is not a plain array of strings"
    }
    set result {}
    foreach {quoted name} [regexp -all -inline {"([^"]*)"} $items] {
        lappend result $name
    }
    return $result
}

# Differences between two cell lists, empty when they hold the same cells
proc vt::test::cell_mismatch {expected actual} {
    set faults {}
    foreach name $expected {
        if {$name ni $actual} {
            lappend faults "missing $name"
        }
    }
    foreach name $actual {
        if {$name ni $expected} {
            lappend faults "extra $name"
        }
    }
    foreach list [list $expected $actual] {
        foreach name [lsort -unique $list] {
            if {[llength [lsearch -all -exact $list $name]] > 1} {
                lappend faults "twice $name"
            }
        }
    }
    return $faults
}

set toml [file join $vt::test::root signoff tiles.toml]

# Sign-off list
test catalogue-1.1 {the catalogue lists exactly the cells of signoff/tiles.toml} -body {
    vt::test::cell_mismatch [vt::test::toml_strings $toml library cells] [vt::catalogue::names]
} -result {}

test catalogue-1.2 {the cells of a library table are read in file order} -body {
    vt::test::toml_strings [file join $vt::test::root tests cases catalogue reader.toml] library cells
} -result {vt_pair_n_w0p42_l0p5_f4_r1 vt_pair_p_w2p005_l1p005_f8_r1 vt_ring_n_x37p3_y12p55}

# Comparison and reader faults
test catalogue-2.1 {a list with one extra and one missing cell is a mismatch} -body {
    set cells [vt::test::toml_strings $toml library cells]
    set changed [lreplace $cells 0 0 vt_ring_p_x2_y2]
    vt::test::cell_mismatch $cells $changed
} -result {{missing vt_pair_n_w0p42_l0p5_f4_r1} {extra vt_ring_p_x2_y2}}

test catalogue-2.2 {the same lists in the other order are a mismatch} -body {
    set cells [vt::test::toml_strings $toml library cells]
    set changed [lreplace $cells 0 0 vt_ring_p_x2_y2]
    vt::test::cell_mismatch $changed $cells
} -result {{missing vt_ring_p_x2_y2} {extra vt_pair_n_w0p42_l0p5_f4_r1}}

test catalogue-2.3 {a cell listed twice is a mismatch} -body {
    vt::test::cell_mismatch {vt_ring_p_x1_y1 vt_ring_n_x1_y1} \
        {vt_ring_p_x1_y1 vt_ring_n_x1_y1 vt_ring_n_x1_y1}
} -result {{twice vt_ring_n_x1_y1}}

test catalogue-2.4 {a missing sign-off file fails} -setup {
    set folder [vt::test::scratch catalogue]
} -body {
    vt::test::toml_strings [file join $folder tiles.toml] library cells
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {toml: no file *}

set number 4
foreach {label text} {
    {no cells key} "\[library\]\nlayout = \"build/gds/{cell}.gds\"\n"
    {cells in another table} "\[other\]\ncells = \[\"vt_ring_p_x1_y1\"\]\n"
    {an unclosed array} "\[library\]\ncells = \[\n    \"vt_ring_p_x1_y1\",\n"
    {a bare word in the array} "\[library\]\ncells = \[\n    \"vt_ring_p_x1_y1\",\n    vt_ring_n_x1_y1,\n\]\n"
    {a number in the array} "\[library\]\ncells = \[\"vt_ring_p_x1_y1\", 4\]\n"
} {
    test catalogue-2.[incr number] "a cells list with $label fails" -setup {
        set folder [vt::test::scratch catalogue]
        set path [file join $folder tiles.toml]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    } -body {
        vt::test::toml_strings $path library cells
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {toml: *}
}

test catalogue-2.[incr number] {a one-line array with a comment is read} -setup {
    set folder [vt::test::scratch catalogue]
    set path [file join $folder tiles.toml]
    set channel [open $path w]
    puts $channel "\[library\]\ncells = \[\"vt_ring_p_x1_y1\", \"vt_ring_n_x1_y1\"\] # rings"
    close $channel
} -body {
    vt::test::toml_strings $path library cells
} -cleanup {
    file delete -force $folder
} -result {vt_ring_p_x1_y1 vt_ring_n_x1_y1}

# Required entries
test catalogue-3.1 {the smallest legal nMOS and pMOS pairs are in the catalogue} -body {
    set found {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "pair"
            && [dict get $placement w] == 0.42 && [dict get $placement l] == 0.5
            && [dict get $placement nf] == 4} {
            lappend found [dict get $placement kind]
        }
    }
    lsort -unique $found
} -result {n p}

test catalogue-3.2 {an nMOS and a pMOS pair of at least 16 fingers a device are in the catalogue} -body {
    set found {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "pair" && [dict get $placement nf] >= 16} {
            lappend found [dict get $placement kind]
        }
    }
    lsort -unique $found
} -result {n p}

test catalogue-3.3 {rings around at least two box sizes are in the catalogue} -body {
    set boxes {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "ring"} {
            lappend boxes [list [dict get $placement width] [dict get $placement height]]
        }
    }
    expr {[llength [lsort -unique $boxes]] >= 2}
} -result 1

test catalogue-3.5 {the smallest legal nMOS and pMOS mirrors are in the catalogue} -body {
    set found {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "mirror"
            && [dict get $placement w] == 0.42 && [dict get $placement l] == 0.5
            && [tcl::mathop::+ {*}[dict get $placement counts]] == 3} {
            lappend found [dict get $placement kind]
        }
    }
    lsort -unique $found
} -result {n p}

test catalogue-3.6 {the reference 1:4 nMOS mirror, 2:8 fingers, is in the catalogue} -body {
    set found 0
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "mirror" && [dict get $placement kind] eq "n"
            && [dict get $placement counts] eq {1 4}} {
            incr found
        }
    }
    expr {$found >= 1}
} -result 1

test catalogue-3.7 {a mirror of at least 16 fingers a device is in the catalogue} -body {
    set found 0
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] eq "mirror"
            && 2 * [tcl::mathfunc::min {*}[dict get $placement counts]] >= 16} {
            incr found
        }
    }
    expr {$found >= 1}
} -result 1

test catalogue-3.8 {the smallest legal MIM array, the reference 1:4 array and one of 64 units or more are in the catalogue} -body {
    set smallest 0
    set reference 0
    set large 0
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] ne "caparray"} {
            continue
        }
        set counts [dict get $placement counts]
        if {$counts eq {2 2} && [dict get $placement side] == $vt::cap::min_side} {
            incr smallest
        }
        if {$counts eq {2 8}} {
            incr reference
        }
        if {[tcl::mathop::+ {*}$counts] >= 64} {
            incr large
        }
    }
    list [expr {$smallest >= 1}] [expr {$reference >= 1}] [expr {$large >= 1}]
} -result {1 1 1}

test catalogue-3.9 {the smallest legal resistor array, the reference 1:2 array and one of 16 segments or more are in the catalogue} -body {
    set smallest 0
    set reference 0
    set large 0
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] ne "resarray"} {
            continue
        }
        set counts [dict get $placement counts]
        if {$counts eq {2 2} && [dict get $placement w] == [lindex $vt::res::widths 0]
            && [dict get $placement l] == $vt::res::min_l} {
            incr smallest
        }
        if {$counts eq {2 4}} {
            incr reference
        }
        if {[tcl::mathop::+ {*}$counts] >= 16} {
            incr large
        }
    }
    list [expr {$smallest >= 1}] [expr {$reference >= 1}] [expr {$large >= 1}]
} -result {1 1 1}

test catalogue-3.10 {the largest legal W and L of each MOS primitive are in the catalogue, nMOS and pMOS} -body {
    set found {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] in {pair mirror}
            && [dict get $placement w] == $vt::place::max_w
            && [dict get $placement l] == $vt::place::max_l} {
            lappend found [list [dict get $placement primitive] [dict get $placement kind]]
        }
    }
    lsort -unique $found
} -result {{mirror n} {mirror p} {pair n} {pair p}}

test catalogue-3.11 {each MOS primitive is in the catalogue at the largest W in two rows} -body {
    set found {}
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] in {pair mirror}
            && [dict get $placement w] == $vt::place::max_w
            && [dict get $placement rows] == 2} {
            lappend found [dict get $placement primitive]
        }
    }
    lsort -unique $found
} -result {mirror pair}

test catalogue-3.12 {the op-amp tail in four rows, a four-row mirror of unequal rows and a point-symmetric two-row mirror are in the catalogue} -body {
    set tail 0
    set unequal 0
    set point 0
    foreach placement [vt::catalogue::placements] {
        if {[dict get $placement primitive] ne "mirror"} {
            continue
        }
        set rows [dict get $placement units]
        set lengths [lsort -unique [lmap row $rows {llength $row}]]
        if {[dict get $placement name] eq "vt_mirror_p_w12_l8_u2x16x14_r4"} {
            incr tail
        }
        if {[llength $rows] == 4 && [llength $lengths] > 1} {
            incr unequal
        }
        if {[llength $rows] == 2 && [lindex $rows 1] ne [lindex $rows 0]} {
            incr point
        }
    }
    list $tail [expr {$unequal >= 1}] [expr {$point >= 1}]
} -result {1 1 1}

test catalogue-3.4 {every catalogue cell has its own name} -body {
    set names [vt::catalogue::names]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

cleanupTests
