# Op-amp datasheet plots: histogram and readers

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
puts "datasheet.test: blocks/opamp/datasheet.tcl on small cases, with no simulation and no gnuplot"

source [file join $vt::test::root blocks opamp datasheet.tcl]
set cases [file join $vt::test::root tests cases datasheet]

# Result of a command, or "refused: MESSAGE" where the script refuses
proc attempt {args} {
    if {[catch {uplevel 1 $args} result options]} {
        if {[dict get $options -errorcode] eq {DATASHEET REFUSED}} {
            return "refused: $result"
        }
        return -options $options $result
    }
    return $result
}

# Result of a command on a scratch file of the given text, named FILE in the command
proc on_file {text command} {
    set folder [vt::test::scratch datasheet]
    try {
        set path [file join $folder input.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set result [attempt {*}[lmap word $command {string map [list FILE $path] $word}]]
        return [string map [list $path FILE] $result]
    } finally {
        file delete -force $folder
    }
}

# Histogram
test datasheet-1.1 {the small case falls into bins of 0.5 mV, a value on an edge in the bin above} -body {
    vt::datasheet::histogram [vt::datasheet::values [file join $cases offsets.txt]] 0.5
} -result {{-1.5 -1.0 1} {-1.0 -0.5 0} {-0.5 0.0 1} {0.0 0.5 3} {0.5 1.0 1} {1.0 1.5 1}}

test datasheet-1.2 {the same values in the reverse order give the same bins} -body {
    expr {[vt::datasheet::histogram [vt::datasheet::values [file join $cases offsets_reversed.txt]] 0.5]
        eq [vt::datasheet::histogram [vt::datasheet::values [file join $cases offsets.txt]] 0.5]}
} -result 1

test datasheet-1.3 {0.3 and -0.3 in bins of 0.1 lie on edges, 0.2999 and -0.3001 just past them} -body {
    lmap value {0.3 0.2999 -0.3 -0.3001} {
        lindex [vt::datasheet::histogram [list $value] 0.1] 0 0
    }
} -result {0.30000000000000004 0.2 -0.30000000000000004 -0.4}

test datasheet-1.4 {the least and the greatest value bound the bins, in either order} -body {
    list [vt::datasheet::histogram {2.2 -0.7} 1] [vt::datasheet::histogram {-0.7 2.2} 1]
} -result {{{-1 0 1} {0 1 0} {1 2 0} {2 3 1}} {{-1 0 1} {0 1 0} {1 2 0} {2 3 1}}}

test datasheet-1.5 {a file with no number fails} -body {
    attempt vt::datasheet::values [file join $cases empty.txt]
} -match glob -result {refused: */empty.txt holds no number}

test datasheet-1.6 {a garbled line fails with its line number} -body {
    attempt vt::datasheet::values [file join $cases garbled.txt]
} -match glob -result {refused: */garbled.txt line 3: "-0.4 mV" is not a finite number}

test datasheet-1.7 {a missing file fails} -body {
    attempt vt::datasheet::values [file join $cases nothing.txt]
} -match glob -result {refused: no file */nothing.txt}

test datasheet-1.8 {no values, a bin width of 0 and a nan value fail} -body {
    list [attempt vt::datasheet::histogram {} 0.5] [attempt vt::datasheet::histogram {1.0} 0] \
        [attempt vt::datasheet::histogram {1.0 NaN} 0.5]
} -result {{refused: no values to count} {refused: the bin width "0" is not a number above 0}\
    {refused: "NaN" is not a finite number}}

test datasheet-1.9 {the sample standard deviation of 1, 2, 3 and 4 is sqrt(5/3)} -body {
    lassign [vt::datasheet::spread {4 1 3 2}] mean sigma
    list $mean [format %.12f $sigma] [attempt vt::datasheet::spread {1.0}]
} -result {2.5 1.290994448736 {refused: fewer than two values for a standard deviation}}

# Figures of a run log
test datasheet-2.1 {the figures of an ac run log are read, a measure with spaces included} -body {
    vt::datasheet::figures [file join $cases ac_run.out] {pm_deg pm_freq_mhz gain_db bw_hz}
} -result {bw_hz 23366350.0 gain_db 65.59693925 pm_deg 61.5783 pm_freq_mhz 13.4394}

test datasheet-2.2 {a figure that the run did not print fails} -body {
    attempt vt::datasheet::figures [file join $cases ac_run.out] {pm_deg settle_ns}
} -match glob -result {refused: */ac_run.out: no figure settle_ns}

test datasheet-2.3 {a figure printed twice fails} -body {
    on_file "pm_deg = 61\npm_deg = 62\n" {vt::datasheet::figures FILE pm_deg}
} -result {refused: FILE line 2: pm_deg is printed twice}

test datasheet-2.4 {a garbled figure line and a nan figure fail} -body {
    list [on_file "pm_deg = 61 deg\n" {vt::datasheet::figures FILE pm_deg}] [on_file "pm_deg = nan\n" {vt::datasheet::figures FILE pm_deg}]
} -result {{refused: FILE line 1: garbled figure line "pm_deg = 61 deg"} {refused: FILE line 1: "nan" is not a finite number}}

test datasheet-2.5 {an Error line fails the run} -body {
    on_file "pm_deg = 61\nError: margin: loop never crosses 0 dB\n" {vt::datasheet::figures FILE pm_deg}
} -result {refused: FILE line 2: Error: margin: loop never crosses 0 dB}

# Tables and loop gains
test datasheet-3.1 {a table with another header, a short row, a falling scale or one row fails} -body {
    lmap text [list "time out_cm\n0 1\n1 2\n" "frequency loop loop\n10 1 0\n20 1\n" \
            "frequency loop loop\n20 1 0\n10 1 0\n" "frequency loop loop\n10 1 0\n"] {
        on_file $text {vt::datasheet::table FILE {frequency loop loop}}
    }
} -result {{refused: FILE: the header is "time out_cm", not "frequency loop loop"} {refused: FILE line 3: 2 fields, not 3}\
    {refused: FILE line 3: frequency does not rise} {refused: FILE: fewer than two rows of numbers}}

test datasheet-3.2 {the phase is unwrapped through 180 degrees in both directions} -body {
    set pi [expr {acos(-1)}]
    lmap phases {{170 -170 -150} {-170 170 150}} {
        set rows {}
        set frequency 10
        foreach phase $phases {
            lappend rows [list $frequency [expr {cos($phase * $pi / 180)}] [expr {sin($phase * $pi / 180)}]]
            set frequency [expr {$frequency * 10}]
        }
        lmap row [vt::datasheet::bode $rows] {format %.6f [lindex $row 2]}
    }
} -result {{170.000000 190.000000 210.000000} {-170.000000 -190.000000 -210.000000}}

test datasheet-3.3 {a first point on the negative real axis starts at +180 degrees} -body {
    set row [lindex [vt::datasheet::bode {{10 -2.0 -0.0} {100 -2.0 -0.1}}] 0]
    list [format %.6f [lindex $row 1]] [lindex $row 2]
} -result {6.020600 180.0}

test datasheet-3.4 {the margin check passes within 1 degree and fails just past it, on both sides} -body {
    set bode {{1e6 10.0 -100.0} {1e7 -10.0 -140.0}}
    set crossover [expr {10 ** 6.5}]
    lmap margin {60.9 61.1 59.1 58.9} {
        attempt vt::datasheet::check_margin $bode $margin $crossover test
    }
} -result {-120.0 {refused: test: the phase is -120.00 deg at the crossover, against a margin of 61.10 deg}\
    -120.0 {refused: test: the phase is -120.00 deg at the crossover, against a margin of 58.90 deg}}

test datasheet-3.5 {the margin check fails where the gain is not 0 dB at the crossover} -body {
    attempt vt::datasheet::check_margin {{1e6 10.0 -100.0} {1e7 -10.0 -140.0}} 60 [expr {10 ** 6.51}] test
} -result {refused: test: the loop gain is -0.200 dB at the bench's crossover of 3.23594e+06 Hz}

test datasheet-3.6 {a point is taken straight between rows, and one outside them fails} -body {
    list [vt::datasheet::at {{0 0} {10 100}} 1 2.5] [attempt vt::datasheet::at {{0 0} {10 100}} 1 11]
} -result {25.0 {refused: 11 lies outside 0 to 10}}

test datasheet-3.7 {the bandwidth check passes a gain 3 dB down within 0.1 dB, above and below, and fails past it} -body {
    set bode {{10 6.0 180.0} {1e7 4.0 150.0} {1e8 -4.0 90.0}}
    lmap gain {3.09 2.91 3.11 2.89} {
        set row [list 2e7 $gain 120.0]
        attempt vt::datasheet::check_bandwidth [linsert $bode 2 $row] 2e7 test
    }
} -result {120.0 120.0 {refused: test: the closed-loop gain is 2.890 dB under its low-frequency value at the bench's bandwidth of 2e+07 Hz}\
    {refused: test: the closed-loop gain is 3.110 dB under its low-frequency value at the bench's bandwidth of 2e+07 Hz}}

test datasheet-3.8 {a bandwidth outside the plotted sweep fails} -body {
    attempt vt::datasheet::check_bandwidth {{10 6.0 180.0} {1e7 3.0 150.0}} 2e7 test
} -result {refused: 2e+07 lies outside 10 to 1e+07}

# Pictures
test datasheet-4.1 {a file that is not a PNG picture fails} -body {
    on_file "not a picture\n" {vt::datasheet::check_picture FILE}
} -result {refused: FILE is not a PNG file}

cleanupTests
