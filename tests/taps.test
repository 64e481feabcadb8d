# Latch-up taps of the MOS rows

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place geom leaf ring pair
puts "taps.test: tap reach and tap strips of the MOS rows"

# Return the error of the reach check, or ok
proc vt::test::reach {kind w gates strips} {
    lassign [vt::pair::tap_gaps $w $gates $strips] above below
    if {[catch {vt::pair::check_reach cell $kind $w $above $below} message]} {
        return $message
    }
    return ok
}

# Widest W that the reach check takes for a row of the given buses
proc vt::test::widest {gates strips} {
    lassign [vt::pair::tap_gaps 1.0 $gates $strips] above below
    return [expr {2 * $vt::pair::tap_reach - $above - $below}]
}

# Gaps against the leaf and bus geometry, worked out from the spacings
#
# A pair row has the gate pad (0.67 um above the diffusion), bus clearance
# 1.0, one more gate bus at 0.7, half a bus 0.16, ring clearance 1.0 and
# 0.12 um of tap before the contact: 3.65 um above. Below it has 1.0, two
# bus steps of 0.7, 0.16, 1.0 and 0.12: 3.68 um. A mirror of six devices
# has one gate bus (2.95 um above) and seven strip buses (6.48 um below).
test taps-1.1 {the gaps of a pair row and of a six-device mirror row match the spacings} -body {
    set result {}
    foreach {gates strips} {2 3 1 7} {
        lappend result {*}[lmap value [vt::pair::tap_gaps 5.0 $gates $strips] {
            format %.3f $value
        }]
    }
    set result
} -result {3.650 3.680 2.950 6.480}

test taps-1.2 {every row at the largest legal W lies within reach, for each bus count} -body {
    set result {}
    foreach kind {n p} {
        lappend result [vt::test::reach $kind $vt::place::max_w 2 3]
        for {set devices 2} {$devices <= 6} {incr devices} {
            lappend result [vt::test::reach $kind $vt::place::max_w 1 [expr {$devices + 1}]]
        }
    }
    lsort -unique $result
} -result ok

test taps-1.3 {a row exactly at the reach is taken} -body {
    list [vt::test::reach n [vt::test::widest 1 7] 1 7] [vt::test::reach p [vt::test::widest 2 3] 2 3]
} -result {ok ok}

test taps-1.4 {a row 5 nm past the reach names LU.2 for nMOS and LU.3 for pMOS} -body {
    set w [expr {[vt::test::widest 1 7] + 0.01}]
    list [string match "LU.2: *" [vt::test::reach n $w 1 7]] \
        [string match "LU.3: *" [vt::test::reach p $w 1 7]]
} -result {1 1}

# Horizontal tap pieces in a built cell: two for the ring, one more a strip
proc vt::test::tap_pieces {spec} {
    set out [scratch taps]
    try {
        lassign [magic $spec $out sky130A] status output
        if {$status != 0} {
            error "magic: [lindex [split [string trim $output] \n] end]"
        }
        set name [dict get [vt::place::entry $spec] name]
        set text [slurp [file join $out mag $name.mag]]
        return [regexp -all -line {^use vt_[np]tap_h_} $text]
    } finally {
        file delete -force $out
    }
}

# The pair strip threshold is 14.8 - 3.68 = 11.12 um, the six-device
# mirror's 14.8 - 6.48 = 8.32 um. Four rows take a strip between each two.
set number 0
foreach {spec pieces} {
    {pair n 11.12 0.5 4 2} 2
    {pair n 11.125 0.5 4 2} 3
    {pair p 20 0.5 4 1} 2
    {mirror p 8.32 0.5 4:4:4:4:4:4 2} 2
    {mirror p 8.325 0.5 4:4:4:4:4:4 2} 3
    {mirror p 8.32 0.5 4:4:4:4:4:4 4} 2
    {mirror n 8.325 0.5 4:4:4:4:4:4 4} 5
    {mirror n 20 2 2:2:6 4} 5
} {
    test taps-2.[incr number] "[list $spec] holds $pieces horizontal tap pieces" -body {
        vt::test::tap_pieces $spec
    } -result $pieces
}

# Ring contacts stand 2 um apart, centred in the contact strip
test taps-3.1 {a strip of exactly one cut holds one cut} {
    vt::ring::contact_cuts 0.12 0.12 0.29 0.29
} {{0.12 0.12 0.29 0.29}}

test taps-3.2 {a strip 5 nm short of two cuts holds one, centred to the grid} {
    vt::ring::contact_cuts 0 0.12 2.165 0.29
} {{1.0 0.12 1.17 0.29}}

test taps-3.3 {a strip of exactly two cuts holds two, at its ends} {
    vt::ring::contact_cuts 0 0.12 2.17 0.29
} {{0.0 0.12 0.17 0.29} {2.0 0.12 2.17 0.29}}

test taps-3.4 {a vertical strip spreads its cuts along y} {
    vt::ring::contact_cuts 0.12 0.12 0.29 4.5
} {{0.12 0.225 0.29 0.395} {0.12 2.225 0.29 2.395} {0.12 4.225 0.29 4.395}}

test taps-3.5 {every cut of a long strip lies on the 5 nm grid and inside the strip} {
    set bad {}
    foreach cut [vt::ring::contact_cuts 0.12 0.12 137.315 0.29] {
        lassign $cut x1 - x2
        foreach value [list $x1 $x2] {
            if {abs($value * 200 - round($value * 200)) > 1e-6} {
                lappend bad $value
            }
        }
        if {$x1 < 0.12 - 1e-9 || $x2 > 137.315 + 1e-9} {
            lappend bad $cut
        }
    }
    set bad
} {}

test taps-3.6 {no two cuts of a long strip are more than the contact pitch apart} {
    set cuts [vt::ring::contact_cuts 0.12 0.12 137.315 0.29]
    set widest 0
    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
        set widest [expr {max($widest, [lindex $b 0] - [lindex $a 0])}]
    }
    list [llength $cuts] [expr {abs($widest - $vt::ring::contact_pitch) < 1e-9}]
} {69 1}

cleanupTests
