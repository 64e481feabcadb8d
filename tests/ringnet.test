# Net check of bare guard rings

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools ringnet.tcl]
set cases [file join $root tests cases ringnet]
puts "ringnet.test: net check of bare rings"

# Run the check and return its message, or the error prefixed with "error: "
proc ringnet_result {kind name} {
    if {[catch {vt::ringnet::check $kind [file join $::cases $name]} message]} {
        return "error: $message"
    }
    return $message
}

# Run Magic in batch on a script with the given environment
proc ringnet_magic {script environment} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output]
    foreach {name value} $environment {
        unset ::env($name)
    }
    foreach {name value} $saved {
        set ::env($name) $value
    }
    if {$status} {
        puts "magic: [lindex [split [string trim $output] \n] end-1]"
    }
    return $status
}

# Accepted rings
test ringnet-1.1 {an extracted n-tap ring passes} -body {
    ringnet_result n n_ring.ext
} -result {ring n: one net B, no device}

test ringnet-1.2 {an extracted p-tap ring passes} -body {
    ringnet_result p p_ring.ext
} -result {ring p: one net B, no device}

# Net faults
test ringnet-2.1 {a second well net fails} -body {
    ringnet_result n n_two_nets.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 2 net(s) B, a_12_40#}

test ringnet-2.2 {a device in the ring fails} -body {
    ringnet_result n n_device.ext
} -match glob -result {error: device: line * holds a device*}

test ringnet-2.3 {an unlabelled well net fails} -body {
    ringnet_result n n_unlabelled.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 1 net(s) w_n148_n148#}

test ringnet-2.4 {a floating piece beside a p-tap ring fails} -body {
    ringnet_result p p_extra_node.ext
} -match glob -result {error: net: a p-tap ring holds no net but the substrate*}

test ringnet-2.5 {an n-tap ring on the substrate fails} -body {
    ringnet_result n n_on_substrate.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 0 net(s)*}

test ringnet-2.6 {a p-tap ring without the B label fails} -body {
    ringnet_result p p_unlabelled.ext
} -result {error: net: a p-tap ring must be the substrate node B, got 'VSUBS'}

test ringnet-2.7 {an n-tap ring read as a p-tap ring fails} -body {
    ringnet_result p n_ring.ext
} -match glob -result {error: net: a p-tap ring must be the substrate node B*}

test ringnet-2.8 {a p-tap ring read as an n-tap ring fails} -body {
    ringnet_result n p_ring.ext
} -match glob -result {error: net: an n-tap ring must be the single net B, got 0 net(s)*}

# Unreadable input
test ringnet-3.1 {a missing file fails} -body {
    ringnet_result n no_such_ring.ext
} -match glob -result {error: missing: *}

test ringnet-3.2 {an empty file fails} -body {
    ringnet_result n empty.ext
} -match glob -result {error: empty: *}

test ringnet-3.3 {an unknown record fails} -body {
    ringnet_result n n_garbled.ext
} -match glob -result {error: garbled: line 9 * unknown 'nod'}

test ringnet-3.4 {an unbalanced quote fails} -body {
    ringnet_result n n_unbalanced.ext
} -match glob -result {error: garbled: line 4 *}

test ringnet-3.5 {a file without a substrate record fails} -body {
    ringnet_result n n_no_substrate.ext
} -match glob -result {error: garbled: no substrate record*}

test ringnet-3.6 {an extraction for the made-up kit nokit fails} -body {
    ringnet_result n n_nokit.ext
} -result {error: tech: the extraction is for 'nokit', not sky130A}

test ringnet-3.7 {an unknown ring kind fails} -body {
    ringnet_result x n_ring.ext
} -result {error: kind: must be n or p, got 'x'}

# Command line
test ringnet-4.1 {the command line exits non-zero with one error line} -body {
    set status [catch {exec tclsh [file join $root tools ringnet.tcl] n \
        [file join $cases n_two_nets.ext]} output]
    list $status [llength [split [string trim $output] \n]] [string match "error: *" $output]
} -result {1 1 1}

test ringnet-4.2 {the command line passes a good ring} -body {
    exec tclsh [file join $root tools ringnet.tcl] p [file join $cases p_ring.ext]
} -match glob -result {*p_ring.ext: ring p: one net B, no device}

# Built ring, clean and with the planted missing label
test ringnet-5.1 {a ring built and extracted by Magic passes, and fails without its label} -setup {
    set work [file join /tmp vt-ringnet-[pid]]
    file delete -force $work
    foreach variant {clean fault} {
        file mkdir [file join $work $variant]
        file copy [file join $root tile] [file join $work $variant tile]
    }
    exec patch -s -p1 -d [file join $work fault] \
        < [file join $root tests faults ring_without_label.patch]
} -body {
    set result {}
    foreach variant {clean fault} {
        set folder [file join $work $variant]
        set built [ringnet_magic [file join $folder tile build.tcl] \
            [list VT_SPEC {ring n 1 1} VT_OUT [file join $folder build] PDK sky130A]]
        set extracted [ringnet_magic [file join $root tools flatten.tcl] \
            [list VT_CELL vt_ring_n_x1_y1 VT_MAG [file join $folder build mag] \
                 VT_OUT [file join $folder build ringnet]]]
        set ext [file join $folder build ringnet vt_ring_n_x1_y1.ext]
        if {[catch {vt::ringnet::check n $ext} message]} {
            set message "error: $message"
        }
        lappend result $variant $built $extracted $message
    }
    set result
} -cleanup {
    file delete -force $work
} -match glob -result {clean 0 0 {ring n: one net B, no device} fault 0 0 {error: net: an n-tap ring must be the single net B, got 1 net(s) w_*}}

test ringnet-5.2 {extraction of a cell that was not built fails} -setup {
    set work [file join /tmp vt-ringnet-missing-[pid]]
    file mkdir $work
} -body {
    ringnet_magic [file join $root tools flatten.tcl] \
        [list VT_CELL vt_ring_n_x1_y1 VT_MAG $work VT_OUT $work]
} -cleanup {
    file delete -force $work
} -result 1

cleanupTests
