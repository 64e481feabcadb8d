# Common-mode loop bench on text and on behavioural op-amps

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
source [file join $root benches opamp cmloop_compare.tcl]
set cases [file join $root tests cases cmloop]
puts "cmloop.test: common-mode loop bench, its output reader and the comparison with probes written into the schematic"

set names {gain1_db pm1_deg pm1_freq_mhz pm1_crossings}
set good "Circuit: * op-amp common-mode loop bench\ngain1_db = 40\nphase1_10hz_deg = -0.0058\n\
pm1_deg = 66.1604\npm1_freq_mhz = 9.10123\npm1_crossings = 1\nngspice-45 done\n"

# Read figures the way the bench does, or return the error prefixed with "error: "
proc cm_figures {status output names} {
    if {[catch {vt::cmloop::figures $status $output $names} result]} {
        return "error: $result"
    }
    return $result
}

# Reading ngspice output
test cmloop-1.1 {a passing run gives every figure of the list} -body {
    cm_figures 0 $good $names
} -result {gain1_db 40 pm1_deg 66.1604 pm1_freq_mhz 9.10123 pm1_crossings 1}

test cmloop-1.2 {a missing figure fails} -body {
    cm_figures 0 [string map {"pm1_freq_mhz = 9.10123\n" ""} $good] $names
} -result {error: ngspice printed no pm1_freq_mhz}

test cmloop-1.3 {a run that ended with a non-zero status fails, even with every figure} -body {
    cm_figures 1 $good $names
} -result {error: ngspice ended with status 1: no Error line}

test cmloop-1.4 {an Error line fails a run that ended with status 0} -body {
    cm_figures 0 "${good}Error: opamp cmloop 1: the loop is not negative feedback at 10 Hz\n" $names
} -result {error: ngspice ended with status 0: Error: opamp cmloop 1: the loop is not negative feedback at 10 Hz}

test cmloop-1.5 {an ERROR line in capitals fails too} -body {
    cm_figures 1 "ERROR: fatal error in ngspice, exit(1)\n" $names
} -result {error: ngspice ended with status 1: ERROR: fatal error in ngspice, exit(1)}

foreach {label line} {
    word {pm1_deg = abc}
    nan {pm1_deg = nan}
    inf {pm1_deg = inf}
    two {pm1_deg = 66 1}
    bare {pm1_deg 66.1604}
    empty {pm1_deg =}
} {
    test cmloop-1.6.$label "the garbled figure line '$line' fails" -body {
        cm_figures 0 [string map [list "pm1_deg = 66.1604" $line] $good] $names
    } -result "error: garbled figure line '$line'"
}

test cmloop-1.7 {a figure printed twice fails} -body {
    cm_figures 0 "${good}pm1_deg = 70\n" $names
} -result {error: pm1_deg is printed twice}

test cmloop-1.8 {figures of other names and other text are ignored} -body {
    cm_figures 0 "${good}pm2_deg = xyz\npm1_degrees = 3\n" $names
} -result {gain1_db 40 pm1_deg 66.1604 pm1_freq_mhz 9.10123 pm1_crossings 1}

# Filling in the deck
test cmloop-2.1 {the deck of loop 2 names its files, the root and pm2, and keeps no token} -body {
    set text [vt::cmloop::deck [file join $root benches opamp cmloop.sp] /h/header.spice /n/opamp.spice 2]
    list [regexp {\$(HEADER|NETLIST|ROOT|LOOP)} $text] \
        [regexp -line {^\.include "/h/header.spice"$} $text] \
        [regexp -line {^\.include "/n/opamp.spice"$} $text] \
        [regexp -line "^source [string map {. \\.} $root]/benches/lib/margin\\.spice$" $text] \
        [regexp -line {^set margin_name = pm2$} $text] [regexp -line {^echo gain2_db = } $text]
} -result {0 1 1 1 1 1}

test cmloop-2.2 {the bench's test circuit has the R1, R2 and IREF of the ac bench} -body {
    set values {}
    foreach deck {ac cmloop cmloop_direct} {
        set text [vt::test::slurp [file join $root benches opamp $deck.sp]]
        regexp -line {^\.param r1=(\S+) r2=(\S+) iref=(\S+)$} $text -> r1 r2 iref
        regexp -line {^\.param vcm=(\S+) rload=(\S+) cload=(\S+)$} $text -> vcm rload cload
        lappend values [list $r1 $r2 $iref $vcm $rload $cload]
    }
    list [llength [lsort -unique $values]] [lindex $values 0]
} -result {1 {10k 20k 8u 1.2 5k 8p}}

# Comparison with probes written into the schematic, just inside and just past each limit, both ways
set direct {gain1_db 60.0 phase1_10hz_deg -179.9 pm1_deg 55.0 gain2_db 19.0 phase2_10hz_deg 0.0 pm2_deg 76.0}
foreach {label name offset expected} {
    gain_in gain2_db 0.99 0
    gain_out gain2_db 1.01 1
    pm_in pm1_deg 2.99 0
    pm_out pm1_deg 3.01 1
    phase_in phase2_10hz_deg 2.99 0
    phase_out phase2_10hz_deg 3.01 1
} {
    foreach sign {1 -1} {
        test cmloop-3.1.$label.$sign "$name off by [expr {$sign * $offset}] gives $expected disagreement(s)" -body {
            set tool [dict replace $direct $name [expr {[dict get $direct $name] + $sign * $offset}]]
            list [llength [vt::cmloop::disagreements $tool $direct {1 2}]] \
                [llength [vt::cmloop::disagreements $direct $tool {1 2}]]
        } -result [list $expected $expected]
    }
}

test cmloop-3.2 {phases of -179.9 and 179.9 degrees lie 0.2 degrees apart} -body {
    set tool [dict replace $direct phase1_10hz_deg 179.9]
    vt::cmloop::disagreements $tool $direct {1 2}
} -result {}

test cmloop-3.3 {phases of -178.5 and 178.5 degrees lie 3 degrees apart and agree} -body {
    set tool [dict replace $direct phase1_10hz_deg 178.5]
    set direct_side [dict replace $direct phase1_10hz_deg -178.5]
    vt::cmloop::disagreements $tool $direct_side {1 2}
} -result {}

test cmloop-3.4 {phases of -178 and 178 degrees lie 4 degrees apart and disagree} -body {
    set tool [dict replace $direct phase1_10hz_deg 178]
    set direct_side [dict replace $direct phase1_10hz_deg -178]
    vt::cmloop::disagreements $tool $direct_side {1 2}
} -result {{phase1_10hz_deg differs by 4 degrees, more than 3}}

test cmloop-3.5 {a figure missing on either side is an error} -body {
    list [catch {vt::cmloop::disagreements [dict remove $direct pm2_deg] $direct {1 2}} message] $message \
        [catch {vt::cmloop::disagreements $direct [dict remove $direct gain1_db] {1 2}} message] $message
} -result {1 {the breaker gave no pm2_deg} 1 {the direct probes gave no gain1_db}}

test cmloop-3.6 {the compared figures allow the loop's own refusal and nothing else} -body {
    set refusal "Error: opamp cmloop 1: the loop is not negative feedback at 10 Hz"
    set names {gain1_db phase1_10hz_deg}
    list [vt::cmloop::compared_figures "$good$refusal\n" $names $refusal] \
        [catch {vt::cmloop::compared_figures "${good}Error: margin: no loop\n" $names $refusal} message] $message \
        [catch {vt::cmloop::compared_figures "phase1_10hz_deg = 1\n$refusal\n" $names $refusal} message] $message
} -result {{gain1_db 40 phase1_10hz_deg -0.0058} 1 {ngspice failed: Error: margin: no loop} 1 {ngspice printed no gain1_db}}

# Direct break of the schematic
proc cm_direct {text} {
    set folder [vt::test::scratch cmloop]
    try {
        set netlist [file join $folder opamp.spice]
        set channel [open $netlist w]
        puts -nonewline $channel $text
        close $channel
        set output [file join $folder opamp_direct.spice]
        if {[catch {vt::cmloop::direct_netlist $netlist $output} message]} {
            return "error: $message"
        }
        set changed {}
        foreach line [split [vt::test::slurp $output] \n] {
            if {[regexp {GATES[12]} $line]} {
                lappend changed $line
            }
        }
        return $changed
    } finally {
        file delete -force $folder
    }
}

test cmloop-4.1 {the sed script rewires the gates of M3, M4 and M15 of the schematic and adds four ports} -body {
    set text [vt::test::slurp [file join $root blocks opamp opamp.spice]]
    regexp -line {^XM3M4 X1 X2 CMFB1 CMFB1 VSS VSS (\S+)$} $text -> loads
    regexp -line {^XM15M16 MIR2 VSS SENSE VOCM TAIL2 TAIL2 (\S+)$} $text -> pair
    string equal [cm_direct $text] [list \
        {.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS GATES1 CMFB1 GATES2 SENSE} \
        "XM3M4 X1 X2 GATES1 GATES1 VSS VSS $loads" "XM15M16 MIR2 VSS GATES2 VOCM TAIL2 TAIL2 $pair"]
} -result 1

test cmloop-4.2 {a schematic whose M15 gate is not on SENSE is refused} -body {
    cm_direct [string map {"XM15M16 MIR2 VSS SENSE" "XM15M16 MIR2 VSS SENSE2"} \
        [vt::test::slurp [file join $root blocks opamp opamp.spice]]]
} -match glob -result {error: cmloop_direct.sed changed 2 line(s) of *, not the 3 of the direct break}

# Signoff's variables
test cmloop-5.1 {a missing variable or file fails} -body {
    set folder [vt::test::scratch cmloop]
    try {
        set results {}
        vt::test::without_env {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
            lappend results [catch {vt::cmloop::inputs} message] $message
            vt::test::with_env [list SIGNOFF_NETLIST [file join $cases loops.spice] \
                    SIGNOFF_HEADER [file join $folder none.spice] SIGNOFF_DIR $folder] {
                lappend results [catch {vt::cmloop::inputs} message] [string match "no file *none.spice" $message]
            }
        }
        set results
    } finally {
        file delete -force $folder
    }
} -result {1 {SIGNOFF_NETLIST is not set} 1 1}

# Whole runs on behavioural op-amps, without the PDK
#
# The stand-in header makes each MOS device a transconductance of w mS, so
# the loops have closed forms. The start-up file holds the lines that
# signoff's own holds for the sky130 kit.
proc cm_bench {netlist {header header}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set folder [vt::test::scratch cmloop]
    try {
        file copy [file join $::cases $netlist.spice] [file join $folder cells.spice]
        file copy [file join $::cases $header.spice] [file join $folder header.spice]
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $channel
        set result [vt::test::with_env [list SIGNOFF_NETLIST [file join $folder cells.spice] \
                SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_DIR $folder \
                SPICE_USERINIT_DIR $folder] {
            vt::test::run [info nameofexecutable] [file join $::root benches opamp cmloop.tcl]
        }]
    } finally {
        file delete -force $folder
    }
    set values [dict create]
    set errors {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
        if {[string match "error: *" $line]} {
            lappend errors $line
        }
    }
    dict set result values $values
    dict set result errors $errors
    return $result
}

# Magnitude and phase in degrees of T0 / ((1 + j f/p1)(1 + j f/p2))
proc cm_two_pole {gain p1 p2 f} {
    set magnitude [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
    set phase [expr {-(atan($f / $p1) + atan($f / $p2)) * 45 / atan(1)}]
    return [list $magnitude $phase]
}

# Gain at 10 Hz, margin and crossing of a two-pole loop
proc cm_expected {gain p1 p2} {
    set low 10.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [cm_two_pole $gain $p1 $p2 $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {20 * log10([lindex [cm_two_pole $gain $p1 $p2 10] 0])}] \
        [expr {180 + [lindex [cm_two_pole $gain $p1 $p2 $low] 1]}] [expr {$low / 1e6}]]
}

# Loop 1 of loops.spice is 1 mS x 100 kOhm x (1 mS / 1 mS) x 1 mS x 1 kOhm =
# 100 with poles at 100 kHz (X1) and 20 MHz (CMFB1). Loop 2 is (1 mS / 1 mS)
# x 1 mS x 1 kOhm x 1 mS x (10 kOhm || 200 kOhm) x 1/2 = 4.762 with poles at
# 1 MHz (CMFB2) and 50 MHz (Y).
set expected [dict create 1 [cm_expected 100.0 1e5 2e7] 2 [cm_expected [expr {1e-3 * 0.5 / (1e-4 + 5e-6)}] 1e6 5e7]]

foreach loop {1 2} {
    test cmloop-6.1.$loop "loop $loop of loops.spice matches its closed form within 0.05 dB, 0.2 degrees and 1 %" -body {
        set result [cm_bench loops]
        set values [dict get $result values]
        lassign [dict get $expected $loop] gain margin crossing
        puts [format "cmloop.test: loop %d gain %.3f dB (closed form %.3f), pm %.2f degrees (%.2f), crossing %.4f MHz (%.4f)" \
            $loop [dict get $values gain${loop}_db] $gain [dict get $values pm${loop}_deg] $margin \
            [dict get $values pm${loop}_freq_mhz] $crossing]
        list [dict get $result status] [dict get $result errors] \
            [expr {abs([dict get $values gain${loop}_db] - $gain) <= 0.05}] \
            [expr {abs([dict get $values pm${loop}_deg] - $margin) <= 0.2}] \
            [expr {abs([dict get $values pm${loop}_freq_mhz] - $crossing) <= 0.01 * $crossing}] \
            [dict get $values pm${loop}_crossings]
    } -result {0 {} 1 1 1 1}
}

test cmloop-6.2 {the bench prints the eight figures of both loops and nothing else under a name} -body {
    lsort [dict keys [dict get [cm_bench loops] values]]
} -result {gain1_db gain2_db pm1_crossings pm1_deg pm1_freq_mhz pm2_crossings pm2_deg pm2_freq_mhz}

test cmloop-6.3 {a loop that lags 85 degrees at 10 Hz is measured} -body {
    set result [cm_bench phase_85]
    list [dict get $result status] [dict get $result errors] [dict exists $result values pm1_deg]
} -result {0 {} 1}

foreach {netlist header message} {
    phase_95 header {loop 1 at CMFB1: ngspice ended with status 1: Error: opamp cmloop 1: the loop is not negative feedback at 10 Hz *}
    positive header {loop 1 at CMFB1: ngspice ended with status 1: Error: opamp cmloop 1: the loop is not negative feedback at 10 Hz *}
    no_crossing header {loop 1 at CMFB1: ngspice ended with status 1: Error: margin: loop in plot * never crosses 0 dB above 10 Hz *}
    loops header_novdd {loop 1 at CMFB1: ngspice ended with status 1: ERROR: fatal error in ngspice*}
} {
    test cmloop-6.4.$netlist.$header "$netlist with $header fails without figures" -body {
        set result [cm_bench $netlist $header]
        list [dict get $result status] [dict get $result values] \
            [string match "error: cmloop: $message" [lindex [dict get $result errors] 0]]
    } -result {1 {} 1}
}

test cmloop-6.5 {a netlist that the loop breaker refuses fails without figures} -body {
    set result [cm_bench header]
    list [dict get $result status] [dict get $result values] [dict get $result errors]
} -match glob -result {1 {} {{error: cmloop: loop 1 at CMFB1: garbled: line 2 of * is outside every subcircuit} {error: cmloop: loop 2 at SENSE: garbled: *}}}

cleanupTests
