# Tests of the op-amp sizing script and schematic writer

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import tcltest::*

namespace eval vt::opamp_sizing {
    variable root $vt::test::root
    variable blocks [file join $root blocks opamp]
}

# Run a Tcl script of the project and return its exit status and output
proc vt::opamp_sizing::run {script args} {
    variable root
    set status [catch {exec tclsh [file join $root $script] {*}$args 2>@1} output]
    return [list $status $output]
}

# A child interpreter with sizing.tcl loaded and nothing run
proc vt::opamp_sizing::child {} {
    variable blocks
    set child [interp create]
    $child eval [list set ::argv0 test]
    $child eval [list source [file join $blocks sizing.tcl]]
    $child eval {proc sizing::say {message} {}}
    return $child
}

# Write a sizes file from the committed one with one line replaced
proc vt::opamp_sizing::edited_sizes {folder pattern replacement} {
    variable blocks
    set text [vt::test::slurp [file join $blocks sizes.tcl]]
    set count [regsub -line -- $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines"
    }
    set path [file join $folder sizes.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Values of the .param lines of a deck, by lower-case name
proc vt::opamp_sizing::deck_params {path} {
    set values [dict create]
    foreach line [split [vt::test::slurp $path] \n] {
        if {[string match -nocase ".param *" $line]} {
            foreach {match name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set values [string tolower $name] $value
            }
        }
    }
    return $values
}

# A SPICE value with a scale suffix as a number
proc vt::opamp_sizing::spice_number {text} {
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|k|u|n|p|m|f)?$} $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    set scale [dict get {"" 1 k 1e3 meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Schematic writer

test opamp_sizing-1.1 {the committed schematic is what schematic.tcl writes from sizes.tcl} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    lassign [vt::opamp_sizing::run blocks/opamp/schematic.tcl \
        [file join $vt::opamp_sizing::blocks sizes.tcl] [file join $folder opamp.spice]] status output
    list $status [expr {[vt::test::slurp [file join $folder opamp.spice]] eq \
        [vt::test::slurp [file join $vt::opamp_sizing::blocks opamp.spice]]}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test opamp_sizing-1.2 {the op-amp subcircuit has the ports of the architecture in order} -body {
    regexp -line {^\.subckt opamp (.*)$} [vt::test::slurp [file join $vt::opamp_sizing::blocks opamp.spice]] -> ports
    set ports
} -result {INP INN OUTP OUTN VOCM IREF VDD VSS}

test opamp_sizing-1.3 {the op-amp holds only instances of its own primitives, no ideal element and no m=} -body {
    set text [vt::test::slurp [file join $vt::opamp_sizing::blocks opamp.spice]]
    set inside 0
    set defined {}
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            lappend defined $name
            set inside [expr {$name eq "opamp"}]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend bad "m= in: $line"
        }
        if {$inside && $line ne "" && ![string match "\\**" $line]} {
            if {![regexp {^X\S+ .* (vt_\S+)$} $line -> cell] || $cell ni $defined} {
                lappend bad $line
            }
        }
    }
    set bad
} -result {}

test opamp_sizing-1.4 {every primitive is defined once and used in the op-amp} -body {
    set text [vt::test::slurp [file join $vt::opamp_sizing::blocks opamp.spice]]
    set defined {}
    set used {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt (vt_\S+)} $line -> cell]} {
            lappend defined $cell
        }
        if {[regexp {^X\S+ .* (vt_\S+)$} $line -> cell]} {
            lappend used $cell
        }
    }
    list [llength $defined] [llength [lsort -unique $defined]] \
        [expr {[lsort $defined] eq [lsort -unique $used]}]
} -result {14 14 1}

test opamp_sizing-1.5 {R1, R2 and IREF of both loop benches and the open-loop bench equal sizes.tcl} -body {
    namespace eval ::sizes {}
    source [file join $vt::opamp_sizing::blocks sizes.tcl]
    set result {}
    foreach deck {ac.sp loop_lc.sp openloop.sp} {
        set params [vt::opamp_sizing::deck_params [file join $vt::opamp_sizing::root benches opamp $deck]]
        foreach name {r1 r2 iref} {
            lappend result $deck $name [expr {[vt::opamp_sizing::spice_number [dict get $params $name]] == [set ::sizes::$name]}]
        }
    }
    set result
} -result {ac.sp r1 1 ac.sp r2 1 ac.sp iref 1 loop_lc.sp r1 1 loop_lc.sp r2 1 loop_lc.sp iref 1 openloop.sp r1 1 openloop.sp r2 1 openloop.sp iref 1}

test opamp_sizing-1.5.1 {R1, R2 and IREF of the transient benches follow sizes.tcl, with R2 = R1 at unity gain} -body {
    namespace eval ::sizes {}
    source [file join $vt::opamp_sizing::blocks sizes.tcl]
    set result {}
    foreach {deck r2} [list step.sp $::sizes::r1 cmstep.sp $::sizes::r1 slew.sp $::sizes::r1 startup.sp $::sizes::r2] {
        set params [vt::opamp_sizing::deck_params [file join $vt::opamp_sizing::root benches opamp $deck]]
        foreach {name expected} [list r1 $::sizes::r1 r2 $r2 iref $::sizes::iref] {
            lappend result $deck $name [expr {[vt::opamp_sizing::spice_number [dict get $params $name]] == $expected}]
        }
    }
    set result
} -result {step.sp r1 1 step.sp r2 1 step.sp iref 1 cmstep.sp r1 1 cmstep.sp r2 1 cmstep.sp iref 1 slew.sp r1 1 slew.sp r2 1 slew.sp iref 1 startup.sp r1 1 startup.sp r2 1 startup.sp iref 1}

test opamp_sizing-1.6 {a missing sizes file fails} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    vt::opamp_sizing::run blocks/opamp/schematic.tcl [file join $folder sizes.tcl] [file join $folder opamp.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *no sizes file*}

test opamp_sizing-1.7 {an illegal primitive size fails and writes nothing} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    set sizes [vt::opamp_sizing::edited_sizes $folder {^    variable loads .*$} {    variable loads {pair n 6 8 0 2}}]
    lassign [vt::opamp_sizing::run blocks/opamp/schematic.tcl $sizes [file join $folder opamp.spice]] status output
    list $status [string match "*loads*not a legal primitive*" $output] [glob -nocomplain -directory $folder *.spice*]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test opamp_sizing-1.8 {a sizes file without an entry fails} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    set sizes [vt::opamp_sizing::edited_sizes $folder {^    variable zero .*$} {}]
    vt::opamp_sizing::run blocks/opamp/schematic.tcl $sizes [file join $folder opamp.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *no entry zero*}

test opamp_sizing-1.9 {a pair in place of the tail mirror fails, though its port count is the same} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    set sizes [vt::opamp_sizing::edited_sizes $folder {^    variable tail .*$} {    variable tail {pair p 3 2 16 1}}]
    vt::opamp_sizing::run blocks/opamp/schematic.tcl $sizes [file join $folder opamp.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *XTAIL: sizes entry tail is a pair, not a mirror*}

test opamp_sizing-1.9.1 {a mirror of other units than its nets fails} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    set sizes [vt::opamp_sizing::edited_sizes $folder {^    variable tail .*$} {    variable tail {mirror p 3 2 2:16 1}}]
    vt::opamp_sizing::run blocks/opamp/schematic.tcl $sizes [file join $folder opamp.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *XTAIL*ports*nets are given*}

test opamp_sizing-1.10 {a sizes file that does not load fails} -setup {
    set folder [vt::test::scratch schematic]
} -body {
    set sizes [vt::opamp_sizing::edited_sizes $folder {^    variable r1 .*$} "    variable r1 \{"]
    vt::opamp_sizing::run blocks/opamp/schematic.tcl $sizes [file join $folder opamp.spice]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *does not load*}

test opamp_sizing-1.11 {an output that is a folder fails and leaves no partial file} -setup {
    set folder [vt::test::scratch schematic]
    file mkdir [file join $folder opamp.spice]
} -body {
    lassign [vt::opamp_sizing::run blocks/opamp/schematic.tcl \
        [file join $vt::opamp_sizing::blocks sizes.tcl] [file join $folder opamp.spice]] status output
    list $status [lsort [glob -nocomplain -tails -directory $folder *]] \
        [glob -nocomplain -tails -directory [file join $folder opamp.spice] *]
} -cleanup {
    file delete -force $folder
} -result {1 opamp.spice {}}

test opamp_sizing-1.12 {the sizes of the planted faults are legal primitives} -body {
    vt::test::use place
    namespace eval ::sizes {}
    source [file join $vt::opamp_sizing::blocks sizes.tcl]
    set result {}

    # Miller capacitor halved, a quarter of M1 cut, tail output shrunk
    lassign $::sizes::miller primitive side counts
    lassign [split $counts :] count
    lappend result [expr {$count % 4}] [catch {vt::place::entry [list caparray $side [expr {$count / 2}]:[expr {$count / 2}]]}]
    lassign $::sizes::input_pair primitive kind w l fingers rows
    lappend result [expr {$fingers % 16}] [catch {vt::place::entry [list pair $kind $w $l [expr {$fingers * 3 / 4}] $rows]}]
    lassign $::sizes::tail primitive kind w l units rows
    lassign [split $units :] diode output rest
    lappend result [expr {(2 * $output) % 16}] \
        [catch {vt::place::entry [list mirror $kind $w $l $diode:$::sizes::shrunk_tail_units:$rest $rows]}]
} -result {0 0 0 0 0 0}

# Sizing script

test opamp_sizing-2.1 {the committed sizes are what sizing.tcl writes from devices.tcl, with every budget line met} -setup {
    set folder [vt::test::scratch sizing]
} -body {
    lassign [vt::opamp_sizing::run blocks/opamp/sizing.tcl \
        [file join $vt::opamp_sizing::blocks devices.tcl] [file join $folder sizes.tcl]] status output
    list $status [expr {[vt::test::slurp [file join $folder sizes.tcl]] eq \
        [vt::test::slurp [file join $vt::opamp_sizing::blocks sizes.tcl]]}] \
        [regexp {, 0 budget lines missed} $output]
} -cleanup {
    file delete -force $folder
} -result {0 1 1}

test opamp_sizing-2.2 {a missing device table fails} -setup {
    set folder [vt::test::scratch sizing]
} -body {
    vt::opamp_sizing::run blocks/opamp/sizing.tcl [file join $folder devices.tcl] [file join $folder sizes.tcl]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *no device table*}

test opamp_sizing-2.3 {a device table without a mismatch entry fails} -setup {
    set folder [vt::test::scratch sizing]
    set text [vt::test::slurp [file join $vt::opamp_sizing::blocks devices.tcl]]
    regsub -line {^    dict set mismatch load .*$} $text {} text
    set channel [open [file join $folder devices.tcl] w]
    puts -nonewline $channel $text
    close $channel
} -body {
    vt::opamp_sizing::run blocks/opamp/sizing.tcl [file join $folder devices.tcl] [file join $folder sizes.tcl]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 *no mismatch entry load*}

test opamp_sizing-2.3.1 {an output that is a folder fails and leaves no partial file} -setup {
    set folder [vt::test::scratch sizing]
    file mkdir [file join $folder sizes.tcl]
} -body {
    lassign [vt::opamp_sizing::run blocks/opamp/sizing.tcl \
        [file join $vt::opamp_sizing::blocks devices.tcl] [file join $folder sizes.tcl]] status output
    list $status [lsort [glob -nocomplain -tails -directory $folder *]] \
        [glob -nocomplain -tails -directory [file join $folder sizes.tcl] *]
} -cleanup {
    file delete -force $folder
} -result {1 sizes.tcl {}}

test opamp_sizing-2.4 {a device table cut short fails and writes no sizes} -setup {
    set folder [vt::test::scratch sizing]
    set text [vt::test::slurp [file join $vt::opamp_sizing::blocks devices.tcl]]
    set channel [open [file join $folder devices.tcl] w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
} -body {
    lassign [vt::opamp_sizing::run blocks/opamp/sizing.tcl [file join $folder devices.tcl] \
        [file join $folder sizes.tcl]] status output
    list $status [file exists [file join $folder sizes.tcl]]
} -cleanup {
    file delete -force $folder
} -result {1 0}

# The committed design's figures with one of them replaced, through report
proc vt::opamp_sizing::missed_with {corner key value} {
    variable blocks
    set child [child]
    $child eval [list sizing::load_devices [file join $blocks devices.tcl]]
    $child eval {namespace eval ::sizes {}}
    $child eval [list source [file join $blocks sizes.tcl]]
    $child eval {
        set sizes [dict create]
        foreach name [info vars ::sizes::*] {
            dict set sizes [namespace tail $name] [set $name]
        }
        foreach c {tt ss ff} {
            set ::real($c) [sizing::figures $sizes $c]
        }
        rename sizing::figures {}
    }
    $child eval [list set change [list $corner $key $value]]
    $child eval {
        proc sizing::figures {sizes corner} {
            set result $::real($corner)
            lassign $::change c key value
            if {$c eq $corner} {
                dict set result {*}$key $value
            }
            return $result
        }
        set missed [lindex [sizing::report $sizes] 1]
    }
    set missed [$child eval {set missed}]
    interp delete $child
    return $missed
}

test opamp_sizing-2.14 {a first stage just under 43 dB at ss is one budget line missed, just over none} -body {
    list [vt::opamp_sizing::missed_with ss a1 [expr {10 ** (42.99 / 20)}]] \
        [vt::opamp_sizing::missed_with ss a1 [expr {10 ** (43.01 / 20)}]]
} -result {1 0}

test opamp_sizing-2.15 {a load overdrive just over 0.5 V at any one corner is one line missed} -body {
    list [vt::opamp_sizing::missed_with ss {m3 vov} 0.501] [vt::opamp_sizing::missed_with ff {m3 vov} 0.501] \
        [vt::opamp_sizing::missed_with tt {m3 vov} 0.349] [vt::opamp_sizing::missed_with tt {m3 vov} 0.499]
} -result {1 1 1 0}

test opamp_sizing-2.16 {a supply current just over 1.8 mA at ff is one line missed, at ss none} -body {
    list [vt::opamp_sizing::missed_with ff idd 1.801e-3] [vt::opamp_sizing::missed_with ss idd 1.801e-3]
} -result {1 0}

# Stub the loop figures of choose_miller with a PM for each Cc (pF)
proc vt::opamp_sizing::miller_child {margins sides counts} {
    set child [child]
    $child eval [list set margins $margins]
    $child eval [list set sizing::miller_sides $sides]
    $child eval [list set sizing::miller_counts $counts]
    $child eval {set sizing::pm_model_error 0.0}
    $child eval {
        proc sizing::zero_for {sizes} {return {resarray 5.73 16 2:2}}
        proc sizing::figures {sizes corner} {
            lassign [dict get $sizes miller] primitive side counts
            set cc [format %.4f [expr {[lindex [split $counts :] 0] * [sizing::mim $side] * 1e12}]]
            return [dict create pm [dict get $::margins $cc] fc 1e7]
        }
    }
    return $child
}

test opamp_sizing-2.5 {the smallest Miller capacitor in the window is chosen, in either order of the sides} -body {
    set result {}
    foreach sides {{9 10} {10 9}} {
        # 4 x 9 um is 0.6754 pF and 4 x 10 um is 0.8304 pF
        set child [vt::opamp_sizing::miller_child {0.6754 64.0 0.8304 65.0} $sides 4]
        lappend result [$child eval {dict get [sizing::choose_miller {}] miller}]
        interp delete $child
    }
    set result
} -result {{caparray 9 4:4} {caparray 9 4:4}}

test opamp_sizing-2.6 {a margin just under 63 degrees or just over 67 degrees is passed over} -body {
    set result {}
    foreach {low high} {62.99 65.0 67.01 65.0 63.0 65.0 67.0 65.0} {
        set child [vt::opamp_sizing::miller_child [list 0.6754 $low 0.8304 $high] {9 10} 4]
        lappend result [lindex [$child eval {dict get [sizing::choose_miller {}] miller}] 1]
        interp delete $child
    }
    set result
} -result {10 10 9 9}

test opamp_sizing-2.7 {no candidate in the window fails} -body {
    set child [vt::opamp_sizing::miller_child {0.6754 50.0 0.8304 70.0} {9 10} 4]
    catch {$child eval {sizing::choose_miller {}}} message
    interp delete $child
    set message
} -match glob -result {no Miller capacitor*}

# Stub the bandwidth of shrunk_tail for each tail size and corner (MHz)
proc vt::opamp_sizing::tail_child {widths} {
    set child [child]
    $child eval [list set widths $widths]
    $child eval {
        proc sizing::figures {sizes corner} {
            set units [lindex [split [lindex [dict get $sizes tail] 4] :] 1]
            return [dict create bw [expr {[dict get $::widths $units $corner] * 1e6}]]
        }
    }
    return $child
}

test opamp_sizing-2.8 {the fault takes the largest tail whose widest corner is 4 MHz or less} -body {
    set result {}
    foreach worst {ss ff} {
        set widths [dict create]
        foreach units {3 2 1} width {4.5 4.01 3.0} {
            foreach corner {tt ss ff} {
                dict set widths $units $corner [expr {$corner eq $worst ? $width : 1.0}]
            }
        }
        set child [vt::opamp_sizing::tail_child $widths]
        lappend result [$child eval {sizing::shrunk_tail {tail {mirror p 3 2 2:4:8 1}}}]
        interp delete $child
    }
    set result
} -result {1 1}

test opamp_sizing-2.8b {a tail in four rows tries even unit counts only, in its own rows} -body {
    set widths [dict create]
    foreach units {7 6 5 4 3 2 1} width {1.0 4.5 1.0 4.5 1.0 3.0 1.0} {
        foreach corner {tt ss ff} {
            dict set widths $units $corner $width
        }
    }
    set child [vt::opamp_sizing::tail_child $widths]
    $child eval {
        rename sizing::figures sizing::stub_figures
        proc sizing::figures {sizes corner} {
            lappend ::tried [lrange [dict get $sizes tail] 4 5]
            return [sizing::stub_figures $sizes $corner]
        }
    }
    set units [$child eval {sizing::shrunk_tail {tail {mirror p 3 2 2:8:8 4}}}]
    set tried [lsort -unique [$child eval {set ::tried}]]
    interp delete $child
    list $units $tried
} -result {2 {{2:2:8 4} {2:4:8 4} {2:6:8 4}}}

test opamp_sizing-2.9 {a tail whose bandwidth is exactly 4 MHz is taken} -body {
    set widths [dict create]
    foreach units {3 2 1} width {4.5 4.0 3.0} {
        foreach corner {tt ss ff} {
            dict set widths $units $corner $width
        }
    }
    set child [vt::opamp_sizing::tail_child $widths]
    set units [$child eval {sizing::shrunk_tail {tail {mirror p 3 2 2:4:8 1}}}]
    interp delete $child
    set units
} -result 2

test opamp_sizing-2.10 {no tail size under the limit fails} -body {
    set widths [dict create]
    foreach units {3 2 1} {
        foreach corner {tt ss ff} {
            dict set widths $units $corner 4.2
        }
    }
    set child [vt::opamp_sizing::tail_child $widths]
    catch {$child eval {sizing::shrunk_tail {tail {mirror p 3 2 2:4:8 1}}}} message
    interp delete $child
    set message
} -match glob -result {no tail size*}

test opamp_sizing-2.11 {the linear solver returns the solution of a known complex system} -body {
    set child [vt::opamp_sizing::child]
    # (1 + j) x + 2 y = 4 + 2j and x - j y = 2 - 2j hold for x = 1 - j, y = 1 + j
    set result [$child eval {sizing::solve {{{1 1} {2 0}} {{1 0} {0 -1}}} {{4 2} {2 -2}}}]
    interp delete $child
    lmap value [join $result] {format %.6f $value}
} -result {1.000000 -1.000000 1.000000 1.000000}

# Stub the half circuit with a two-pole loop of known margin
proc vt::opamp_sizing::pole_child {a0 f1 f2} {
    set child [child]
    $child eval [list set loop [list $a0 $f1 $f2]]
    $child eval {
        proc sizing::loop {model f} {
            lassign $::loop a0 f1 f2
            set value [sizing::cdiv [list $a0 0] [sizing::cmul [list 1 [expr {$f / $f1}]] [list 1 [expr {$f / $f2}]]]]
            return $value
        }
        proc sizing::half {model f closed} {
            set t [sizing::loop $model $f]
            return [list {0 0} {0 0} [sizing::cdiv $t [sizing::cadd {1 0} $t]] {0 0}]
        }
    }
    return $child
}

test opamp_sizing-2.12 {the margin of a two-pole loop matches its closed form} -body {
    # a0 = 1000, poles at 1 kHz and 10 MHz: the crossing is where
    # a0 / (|1 + j f/f1| |1 + j f/f2|) = 1, and the margin is 90 degrees
    # less the second pole's phase there, at about 7.86 MHz and 51.8 degrees.
    set child [vt::opamp_sizing::pole_child 1000.0 1e3 1e7]
    set figures [$child eval {sizing::response {}}]
    interp delete $child
    set a0 1000.0
    set f [expr {7.86e6}]
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {$a0 / (hypot(1, $f / 1e3) * hypot(1, $f / 1e7))}]
        set f [expr {$f * sqrt($m)}]
    }
    set expected [expr {180 - atan($f / 1e3) * 180 / acos(-1) - atan($f / 1e7) * 180 / acos(-1)}]
    list [expr {abs([dict get $figures pm] - $expected) < 0.05}] \
        [expr {abs([dict get $figures fc] / $f - 1) < 0.005}] [dict get $figures crossings]
} -result {1 1 1}

test opamp_sizing-2.13 {a loop that never crosses 0 dB fails} -body {
    set child [vt::opamp_sizing::pole_child 0.5 1e3 1e7]
    catch {$child eval {sizing::response {}}} message
    interp delete $child
    set message
} -result {the loop never crosses 0 dB}

cleanupTests
