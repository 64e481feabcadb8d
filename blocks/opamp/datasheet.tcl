# Op-amp datasheet plots

namespace eval vt::datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config signoff/opamp.toml
    variable netlist build/signoff/opamp/netlists/opamp.spice
    variable layout build/gds/opamp.gds
    variable command "make datasheet"

    # Corner runs: name, temperature (C) and supply (V)
    variable corners {tt 27 3.3 ss 100 3.0 ff 0 3.6}

    # Benches of every corner run, and of the tt run alone
    variable corner_benches {ac step cmstep}
    variable typical_benches {cmloop noise}

    # Offset rows: mismatch samples, their supply and the histogram's bin (mV)
    variable samples 40
    variable offset_vdd 3.0
    variable bin_mv 0.5
    variable window_mv 6

    # Pictures, their size in pixels and the largest file that is published
    variable pictures {opamp_loop opamp_closed opamp_cmloop opamp_step opamp_cmstep opamp_offset opamp_noise}
    variable width 800
    variable height 500
    variable largest 81920

    # Colours of the corners and of the two common-mode loops
    variable colours {tt #1f5fa8 ss #c8321e ff #2a8a3a}
    variable loop_colours {1 #1f5fa8 2 #c07a10}
}

# Refuse with a message that main prints as an error line
proc vt::datasheet::fail {message} {
    return -code error -errorcode {DATASHEET REFUSED} $message
}

# Read a whole file
proc vt::datasheet::slurp {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc vt::datasheet::spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A finite number, or a refusal that names where the text came from
proc vt::datasheet::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

# Figures that a run printed as "name = number", each exactly once
#
# A run whose log holds an Error line printed no valid figure, so it is
# refused as a whole.
proc vt::datasheet::figures {path names} {
    set values [dict create]
    set row 0
    foreach line [split [slurp $path] \n] {
        incr row
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} {
            fail "$path line $row: $line"
        }
        if {![regexp {^(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\w+\s*=\s*(\S+)$} $line -> text]} {
            fail "$path line $row: garbled figure line \"$line\""
        }
        if {[dict exists $values $name]} {
            fail "$path line $row: $name is printed twice"
        }
        dict set values $name [number $text "$path line $row"]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path: no figure $name"
        }
    }
    return $values
}

# Rows of numbers under a header of column names, as wrdata writes them
#
# The first column must rise from row to row.
proc vt::datasheet::table {path header} {
    set rows {}
    set number 0
    set seen 0
    foreach line [split [slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {!$seen} {
            if {$fields ne $header} {
                fail "$path: the header is \"$fields\", not \"$header\""
            }
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        set values [lmap field $fields {number $field "$path line $number"}]
        if {[llength $rows] && [lindex $values 0] <= [lindex $rows end 0]} {
            fail "$path line $number: [lindex $header 0] does not rise"
        }
        lappend rows $values
    }
    if {!$seen} {
        fail "$path is empty"
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two rows of numbers"
    }
    return $rows
}

# Gain (dB) and phase (deg) of a complex loop gain over frequency
#
# The phase starts in (-180, 180] at the first point and is unwrapped from
# there, as benches/lib/margin.spice does, so that the phase margin is 180
# degrees plus the phase at the crossover.
proc vt::datasheet::bode {rows} {
    set result {}
    set offset 0.0
    set last {}
    set pi [expr {acos(-1)}]
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            fail "the loop gain is zero at [format %.6g $frequency] Hz"
        }
        set raw [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$last ne ""} {
            if {$raw - $last > 180} {
                set offset [expr {$offset - 360}]
            } elseif {$raw - $last < -180} {
                set offset [expr {$offset + 360}]
            }
        } elseif {$raw <= -180} {
            set offset 360.0
        }
        set last $raw
        lappend result [list $frequency [expr {20 * log10($magnitude)}] [expr {$raw + $offset}]]
    }
    return $result
}

# Column of a table at a point of its first column, straight between rows
#
# With axis log, the first column is taken on a logarithmic axis, as
# frequencies are.
proc vt::datasheet::at {rows column x {axis linear}} {
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set low [lindex $rows $i-1]
        set high [lindex $rows $i]
        set x1 [lindex $low 0]
        set x2 [lindex $high 0]
        if {$x >= $x1 && $x <= $x2} {
            if {$axis eq "log"} {
                set share [expr {log($x / $x1) / log($x2 / $x1)}]
            } else {
                set share [expr {($x - $x1) / ($x2 - $x1)}]
            }
            set y1 [lindex $low $column]
            return [expr {$y1 + $share * ([lindex $high $column] - $y1)}]
        }
    }
    fail "[format %.6g $x] lies outside [format %.6g [lindex $rows 0 0]] to [format %.6g [lindex $rows end 0]]"
}

# Refuse a plotted loop that does not show the bench's phase margin
#
# The gain must cross 0 dB within 0.1 dB and the phase must stand at the
# margin less 180 degrees within 1 degree at the bench's crossover.
proc vt::datasheet::check_margin {bode margin crossover where} {
    set gain [at $bode 1 $crossover log]
    set phase [at $bode 2 $crossover log]
    if {abs($gain) > 0.1} {
        fail "$where: the loop gain is [format %.3f $gain] dB at the bench's crossover of [format %.6g $crossover] Hz"
    }
    if {abs($phase - ($margin - 180)) > 1} {
        fail "$where: the phase is [format %.2f $phase] deg at the crossover, against a margin of [format %.2f $margin] deg"
    }
    return $phase
}

# Numbers of a file, one a line, with # comment lines and blank lines left out
proc vt::datasheet::values {path} {
    set result {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend result [number $line "$path line $number"]
    }
    if {![llength $result]} {
        fail "$path holds no number"
    }
    return $result
}

# Histogram of values in bins of a width, from the least value's bin to the greatest's
#
# Bin k holds the values from k times the width up to, and not including,
# k + 1 times the width. A value that lies on a bin edge to within a
# millionth of the width is put in the bin above, so that 0.3 in bins of
# 0.1 falls in the bin from 0.3 and not in the one below for the last bit of
# the division. The result is a list of {low high count}, with every empty
# bin between the least and the greatest value included.
proc vt::datasheet::histogram {values width} {
    if {![string is double -strict $width] || !($width > 0) || $width == Inf} {
        fail "the bin width \"$width\" is not a number above 0"
    }
    if {![llength $values]} {
        fail "no values to count"
    }
    set counts [dict create]
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail "\"$value\" is not a finite number"
        }
        set bin [expr {entier(floor($value / $width + 1e-6))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [list [expr {$bin * $width}] [expr {($bin + 1) * $width}] $count]
    }
    return $result
}

# Mean and sample standard deviation
proc vt::datasheet::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "fewer than two values for a standard deviation"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Text of a data file for gnuplot, with its generator named first
proc vt::datasheet::data {header rows} {
    set lines [list "# Generated by blocks/opamp/datasheet.tcl" "# $header"]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }
    return [join $lines \n]\n
}

# A gnuplot string literal
proc vt::datasheet::quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# A gnuplot array of strings or numbers
proc vt::datasheet::array_of {name items {strings 1}} {
    if {$strings} {
        set items [lmap item $items {quoted $item}]
    }
    return "array $name\[[llength $items]\] = \[[join $items {, }]\]"
}

# Settings of marked points, from a list of {x y}
proc vt::datasheet::marks {points} {
    return [list mark_x [lmap point $points {lindex $point 0}] mark_y [lmap point $points {lindex $point 1}]]
}

# Words for a corner run, such as "tt, 3.3 V, 27 C"
proc vt::datasheet::condition {corner} {
    variable corners
    foreach {name temp vdd} $corners {
        if {$name eq $corner} {
            return "$name, $vdd V, $temp C"
        }
    }
    fail "no corner $corner"
}

# Frequency in words, such as 13.4 MHz
proc vt::datasheet::hertz {frequency} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale} {
            return "[format %.3g [expr {$frequency / $scale}]] $unit"
        }
    }
    return "[format %.3g $frequency] Hz"
}

# The one run folder of a bench in a signoff sim output folder
proc vt::datasheet::run_folder {out bench} {
    set folders [glob -nocomplain -types d -directory [file join $out spec $bench] *]
    if {[llength $folders] != 1} {
        fail "[file join $out spec $bench] holds [llength $folders] run folders, not one"
    }
    return [lindex $folders 0]
}

# Refuse a signoff sim output folder whose figures are not of the extracted netlist
proc vt::datasheet::check_extracted {out} {
    set path [file join $out spec values.csv]
    set lines [lrange [split [string trim [slurp $path]] \n] 1 end]
    if {![llength $lines]} {
        fail "$path holds no row"
    }
    foreach line $lines {
        if {[lindex [split $line ,] end] ne "layout"} {
            fail "$path: \"$line\" is not of the extracted netlist"
        }
    }
}

# Commit of the sources, with a note when the work tree differs from it
proc vt::datasheet::commit {} {
    variable root
    variable pictures
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} hash]} {
        fail "git can't name the commit: $hash"
    }
    set published [lmap picture $pictures {string cat ":(exclude)doc/$picture.png"}]
    set changes [exec git -C $root status --porcelain -- . {*}$published]
    if {$changes ne ""} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

# Run every bench that the plots read, on the extracted netlist
proc vt::datasheet::simulate {folder} {
    variable root
    variable netlist
    variable layout
    variable corners
    variable corner_benches
    variable typical_benches
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    set extracted [file join $root $netlist]
    if {![file isfile $extracted]} {
        fail "no extracted netlist $netlist: run signoff run signoff/opamp.toml --only pex after make"
    }
    if {![file isfile [file join $root $layout]]} {
        fail "no layout $layout: run make"
    }
    if {[file mtime $extracted] < [file mtime [file join $root $layout]]} {
        fail "$netlist is older than $layout: run signoff run signoff/opamp.toml --only pex"
    }
    set runs [file join $folder runs]
    file mkdir $runs
    foreach {corner temp vdd} $corners {
        set benches $corner_benches
        if {$corner eq "tt"} {
            lappend benches {*}$typical_benches
        }
        set out [file join $runs $corner]
        run $out [file join $runs $corner.log] [list {*}$benches --corner $corner --at temp=$temp --at vdd=$vdd]
        check_extracted $out
    }
    set out [file join $runs offset]
    run $out [file join $runs offset.log] {offset --corner tt}
    check_extracted $out
}

# Run signoff sim from the project root into a folder, logging its output
#
# signoff sim judges every row at the corners given, those of one corner
# alone included (phase_margin_tt at ss and ff), and exits with 1 when a
# row is missed there. Such an exit is taken, with the missed rows printed,
# where every run printed its figures, because the plots show the figures
# and judge nothing. A run that failed refuses the plots.
proc vt::datasheet::run {out log arguments} {
    variable root
    variable config
    set start [clock seconds]
    puts "datasheet: signoff sim $config [join $arguments] --out $out -j 2"
    set command [list signoff sim $config {*}$arguments --out $out -j 2]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec {*}$command > $log 2>@1} message options]
    } finally {
        cd $here
    }
    set lines [split [string trim [slurp $log]] \n]
    set missed {}
    set broken {}
    foreach line $lines {
        if {[regexp {^\w+ (tt|ss|ff)\M[^:]*: (.*)$} $line -> corner summary]} {
            if {[string length $line] > 300} {
                puts "  [string range $line 0 299] ..."
            } else {
                puts "  $line"
            }
            if {[regexp {runs? failed|=none|no line} $summary]} {
                lappend broken $line
            }
        } elseif {[regexp {^row \S+, missed} $line]} {
            lappend missed $line
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1 || ![llength $missed]} {
            fail "signoff sim failed ($message), see $log:\n[join [lrange $lines end-9 end] \n]"
        }
    }
    if {[llength $broken]} {
        fail "signoff sim had a failed run, see $log:\n[join $broken \n]"
    }
    foreach line $missed {
        puts "datasheet: note: signoff sim printed $line"
    }
    puts "datasheet: took [expr {[clock seconds] - $start}] s"
}

# Differential loop gain of the ac bench at every corner
proc vt::datasheet::draw_loop {folder} {
    variable corners
    variable colours
    set files {}
    set names {}
    set hues {}
    set marks {}
    foreach {corner temp vdd} $corners {
        set run [run_folder [file join $folder runs $corner] ac]
        set values [figures [file join $run run.log] {gain_db pm_deg pm_freq_mhz}]
        set bode [bode [table [file join $run loop.txt] {frequency loop loop}]]
        set margin [dict get $values pm_deg]
        set crossover [expr {[dict get $values pm_freq_mhz] * 1e6}]
        set phase [check_margin $bode $margin $crossover "ac at $corner"]
        set path [file join $folder loop_$corner.dat]
        spill $path [data "frequency (Hz), loop gain (dB), loop phase (deg)" $bode]
        lappend files $path
        lappend names "[condition $corner]: phase margin [format %.1f $margin] deg at [hertz $crossover],\
            open-loop gain [format %.1f [dict get $values gain_db]] dB"
        lappend hues [dict get $colours $corner]
        lappend marks [list $crossover $phase]
    }
    return [list title "Differential loop gain, gain-of-2 inverting, Tian probe at the pins (ac bench)" \
        files $files names $names colours $hues {*}[marks $marks]]
}

# Refuse a plotted closed-loop gain that does not show the bench's bandwidth
#
# The gain must stand 3 dB under its value at the lowest frequency, within
# 0.1 dB, at the bench's bandwidth.
proc vt::datasheet::check_bandwidth {bode bandwidth where} {
    set drop [expr {[lindex $bode 0 1] - [at $bode 1 $bandwidth log]}]
    if {abs($drop - 3) > 0.1} {
        fail "$where: the closed-loop gain is [format %.3f $drop] dB under its low-frequency value at the bench's bandwidth of [format %.6g $bandwidth] Hz"
    }
    return [at $bode 2 $bandwidth log]
}

# Closed-loop differential gain of the ac bench at every corner
proc vt::datasheet::draw_closed {folder} {
    variable corners
    variable colours
    set files {}
    set names {}
    set hues {}
    set marks {}
    foreach {corner temp vdd} $corners {
        set run [run_folder [file join $folder runs $corner] ac]
        set values [figures [file join $run run.log] {bw_mhz}]
        set bode [bode [table [file join $run closed.txt] {frequency closed closed}]]
        set bandwidth [expr {[dict get $values bw_mhz] * 1e6}]
        set phase [check_bandwidth $bode $bandwidth "ac at $corner"]
        set path [file join $folder closed_$corner.dat]
        spill $path [data "frequency (Hz), closed-loop gain (dB), closed-loop phase (deg)" $bode]
        lappend files $path
        lappend names "[condition $corner]: -3 dB bandwidth [hertz $bandwidth],\
            gain [format %.2f [lindex $bode 0 1]] dB at 10 Hz"
        lappend hues [dict get $colours $corner]
        lappend marks [list $bandwidth $phase]
    }
    return [list title "Closed-loop differential gain, gain-of-2 inverting (ac bench)" \
        files $files names $names colours $hues {*}[marks $marks]]
}

# Both common-mode loops of the cmloop bench at tt
proc vt::datasheet::draw_cmloop {folder} {
    variable loop_colours
    set run [run_folder [file join $folder runs tt] cmloop]
    set values [figures [file join $run command.log] {pm1_deg pm1_freq_mhz pm2_deg pm2_freq_mhz}]
    set files {}
    set names {}
    set hues {}
    set marks {}
    foreach {loop label} {1 "first-stage loop, broken at CMFB1" 2 "second-stage loop, broken at SENSE"} {
        set bode [bode [table [file join $run loop$loop.txt] {frequency loop loop}]]
        set margin [dict get $values pm${loop}_deg]
        set crossover [expr {[dict get $values pm${loop}_freq_mhz] * 1e6}]
        set phase [check_margin $bode $margin $crossover "cmloop loop $loop"]
        set path [file join $folder cmloop$loop.dat]
        spill $path [data "frequency (Hz), loop gain (dB), loop phase (deg)" $bode]
        lappend files $path
        lappend names "$label: phase margin [format %.1f $margin] deg at [hertz $crossover]"
        lappend hues [dict get $loop_colours $loop]
        lappend marks [list $crossover $phase]
    }
    return [list title "Common-mode loop gains, [condition tt], gain-of-2 inverting (cmloop bench)" \
        files $files names $names colours $hues {*}[marks $marks]]
}

# Start of the input step of a step bench (ns), from its deck
proc vt::datasheet::step_start {bench} {
    variable root
    set path [file join $root benches opamp $bench.sp]
    if {![regexp -line {^\.param .*\mtstart=([0-9.]+)n\M} [slurp $path] -> start]} {
        fail "$path: no tstart in ns on a .param line"
    }
    return [number $start "$path tstart"]
}

# Output of a step bench at every corner, in mV over ns
#
# The common-mode output is drawn as its distance from the value at the
# step, which is what cm_peak_mv measures.
proc vt::datasheet::draw_step {folder bench} {
    variable corners
    variable colours
    set start [step_start $bench]
    set wave [dict get {step out_diff cmstep out_cm} $bench]
    set names {}
    set files {}
    set hues {}
    set marks {}
    set latest 0
    foreach {corner temp vdd} $corners {
        set run [run_folder [file join $folder runs $corner] $bench]
        set wanted [expr {$bench eq "step" ? {settle_ns} : {settle_ns cm_peak_mv}}]
        set values [figures [file join $run run.log] $wanted]
        set rows [lmap row [table [file join $run $bench.txt] [list time $wave]] {
            list [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] * 1e3}]
        }]
        if {$bench eq "cmstep"} {
            set rest [at $rows 1 $start]
            set rows [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] - $rest}]}]
        }
        set settle [dict get $values settle_ns]
        set settled [expr {$start + $settle}]
        set latest [expr {max($latest, $settled)}]
        set path [file join $folder ${bench}_$corner.dat]
        spill $path [data "time (ns), $wave (mV)" $rows]
        lappend files $path
        if {$bench eq "step"} {
            lappend names "[condition $corner]: 1 % settling in [format %.1f $settle] ns"
        } else {
            lappend names "[condition $corner]: peak [format %.1f [dict get $values cm_peak_mv]] mV,\
                1 % settling in [format %.1f $settle] ns"
        }
        lappend hues [dict get $colours $corner]
        lappend marks [list $settled [at $rows 1 $settled]]
    }

    # Show twice the slowest settling, in whole 50 ns, within the run
    set end [expr {min(400, 50 * ceil(2 * $latest / 50.0))}]
    # Place the key where the curves leave room
    if {$bench eq "step"} {
        set title "Differential step response, 0.2 V input step, unity-gain inverting (step bench)"
        set label "Differential output (mV)"
        set legend "bottom right"
    } else {
        set title "Common-mode step response, 0.1 V input step, unity-gain inverting (cmstep bench)"
        set label "Output common mode from its value at the step (mV)"
        set legend "top right"
    }
    return [list title $title files $files names $names colours $hues {*}[marks $marks] \
        ylabel $label start $start end $end legend $legend]
}

# Offset histogram of the mismatch samples at tt
proc vt::datasheet::draw_offset {folder} {
    variable samples
    variable offset_vdd
    variable bin_mv
    variable window_mv
    set out [file join $folder runs offset]
    set runs [glob -nocomplain -types d -directory [file join $out spec offset] *_sample_*]
    if {[llength $runs] != $samples} {
        fail "[file join $out spec offset] holds [llength $runs] sample folders, not $samples"
    }

    # Read each sample's offset, seed, supply and temperature
    set offsets {}
    set seeds {}
    set temps {}
    foreach run [lsort -dictionary $runs] {
        set deck [slurp [file join $run run.sp]]
        if {![regexp -line {^\.option seed=(\d+)\s*$} $deck -> seed]} {
            fail "[file join $run run.sp] sets no seed"
        }
        if {![regexp -line {^\.param vdd=(\S+)\s*$} $deck -> vdd] || $vdd != $offset_vdd} {
            fail "[file join $run run.sp] does not run at $offset_vdd V"
        }
        if {![regexp -line {^\.temp (\S+)\s*$} $deck -> temp]} {
            fail "[file join $run run.sp] sets no temperature"
        }
        lappend seeds $seed
        lappend temps [number $temp "[file join $run run.sp] .temp"]
        lappend offsets [dict get [figures [file join $run run.log] vos_mv] vos_mv]
    }
    if {[llength [lsort -unique -integer $seeds]] != $samples} {
        fail "the $samples samples do not have $samples seeds of their own"
    }
    if {[llength [lsort -unique -real $temps]] != 1} {
        fail "the samples run at more than one temperature"
    }
    set seeds [lsort -integer $seeds]

    # Write the samples and count them in bins
    set path [file join $folder offset_samples.txt]
    spill $path [data "vos_mv of each mismatch sample, by seed" [lmap value $offsets {list $value}]]
    set offsets [values $path]
    set bins [histogram $offsets $bin_mv]
    set centres [lmap bin $bins {
        lassign $bin low high count
        list [expr {($low + $high) / 2}] $count
    }]
    set histogram_path [file join $folder offset_histogram.dat]
    spill $histogram_path [data "bin centre (mV), samples in the bin of $bin_mv mV" $centres]

    lassign [spread $offsets] mean sigma
    set within 0
    foreach value $offsets {
        if {abs($value) <= $window_mv} {
            incr within
        }
    }
    set reach [expr {max(abs([lindex $bins 0 0]), abs([lindex $bins end 1])) + $bin_mv}]
    set most [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 2}]]
    set temp [format %g [lindex $temps 0]]
    return [list title "Input offset of $samples mismatch samples (seeds [lindex $seeds 0] to [lindex $seeds end]),\
            tt, $offset_vdd V, $temp C (offset bench)" \
        files [list $histogram_path] \
        names [list "mean [format %.2f $mean] mV, sigma [format %.2f $sigma] mV,\
            $within of $samples within $window_mv mV, bins of $bin_mv mV"] \
        bin $bin_mv reach $reach most $most]
}

# Input-referred noise density of the noise bench at tt
proc vt::datasheet::draw_noise {folder} {
    variable root
    namespace eval :: [list source [file join $root benches opamp noise.tcl]]
    set run [run_folder [file join $folder runs tt] noise]
    set values [figures [file join $run post.log] {vn_nv corner_khz floor_nv floor_khz}]
    lassign [::noise::read_spectrum [file join $run spectrum.txt]] frequencies densities
    set rows [lmap frequency $frequencies density $densities {
        list $frequency [expr {$density * 1e9}]
    }]
    set path [file join $folder noise.dat]
    spill $path [data "frequency (Hz), input-referred noise density (nV/rtHz)" $rows]
    set vn [dict get $values vn_nv]
    set floor [dict get $values floor_nv]
    set corner [expr {[dict get $values corner_khz] * 1e3}]
    set marks [list [list 10e6 $vn] [list [expr {[dict get $values floor_khz] * 1e3}] $floor] \
        [list $corner [expr {sqrt(2) * $floor}]]]
    return [list title "Input-referred noise density, [condition tt], op-amp alone (noise bench)" \
        files [list $path] \
        names [list "[format %.1f $vn] nV/rtHz at 10 MHz, floor [format %.1f $floor] nV/rtHz,\
            1/f corner [hertz $corner]"] \
        {*}[marks $marks]]
}

# Width and height of a PNG file, or a refusal
proc vt::datasheet::png_size {path} {
    if {![file isfile $path]} {
        fail "no picture $path"
    }
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string length $head] < 24 || [string range $head 0 7] ne "\x89PNG\r\n\x1a\n"
            || [string range $head 12 15] ne "IHDR"} {
        fail "$path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# Refuse a picture of another size than the datasheet's or over the largest file
proc vt::datasheet::check_picture {path} {
    variable width
    variable height
    variable largest
    set size [png_size $path]
    if {$size ne [list $width $height]} {
        fail "$path is [join $size x] pixels, not ${width}x$height"
    }
    if {[file size $path] > $largest} {
        fail "$path holds [file size $path] bytes, over $largest"
    }
    return [file size $path]
}

# Draw one picture with gnuplot from its settings and its script in doc/plots
#
# gnuplot prints nothing for a clean plot, so any output, a warning
# included, refuses the picture.
proc vt::datasheet::render {folder picture script settings footer} {
    variable root
    variable width
    variable height
    set output [file join $folder $picture.png]
    set lines [list "# Generated by blocks/opamp/datasheet.tcl" \
        "output = [quoted $output]" "footer = [quoted $footer]" \
        "width = $width" "height = $height"]
    dict for {key value} $settings {
        if {$key in {files names colours}} {
            lappend lines [array_of $key $value]
        } elseif {$key in {mark_x mark_y}} {
            lappend lines [array_of $key [lmap item $value {format %.10g $item}] 0]
        } elseif {[string is double -strict $value]} {
            lappend lines "$key = [format %.10g $value]"
        } else {
            lappend lines "$key = [quoted $value]"
        }
    }
    set variables [file join $folder $picture.gp]
    spill $variables [join $lines \n]\n
    file delete $output
    set here [pwd]
    cd $root
    try {
        set status [catch {exec gnuplot $variables [file join doc plots $script.gp] 2>@1} message]
    } finally {
        cd $here
    }
    if {$status || $message ne ""} {
        fail "gnuplot on doc/plots/$script.gp for $picture: $message"
    }
    set bytes [check_picture $output]
    puts "datasheet: $output, ${width}x$height pixels, $bytes bytes"
}

# Draw every picture from the runs in a folder
proc vt::datasheet::draw {folder} {
    variable command
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH (apt-get install gnuplot-nox)"
    }
    set footer "$command, commit [commit]"
    render $folder opamp_loop loop [draw_loop $folder] $footer
    render $folder opamp_closed closed [draw_closed $folder] $footer
    render $folder opamp_cmloop loop [draw_cmloop $folder] $footer
    render $folder opamp_step step [draw_step $folder step] $footer
    render $folder opamp_cmstep step [draw_step $folder cmstep] $footer
    render $folder opamp_offset offset [draw_offset $folder] $footer
    render $folder opamp_noise noise [draw_noise $folder] $footer
}

# Copy every picture into the documents folder
proc vt::datasheet::publish {folder documents} {
    variable pictures
    foreach picture $pictures {
        check_picture [file join $folder $picture.png]
    }
    foreach picture $pictures {
        set target [file join $documents $picture.png]
        file copy -force [file join $folder $picture.png] $target
        puts "datasheet: $target copied from [file join $folder $picture.png]"
    }
}

# Run the steps that the command names, or print an error line and exit 1
proc vt::datasheet::main {arguments} {
    set usage "usage: tclsh blocks/opamp/datasheet.tcl all|simulate|draw|publish FOLDER \[DOCUMENTS\]"
    lassign $arguments action folder documents
    if {$action ni {all simulate draw publish} || $folder eq ""
            || ($action in {all publish}) != ($documents ne "") || [llength $arguments] > 3} {
        puts stderr $usage
        exit 2
    }
    set folder [file normalize $folder]
    set start [clock seconds]
    set steps [dict get {all {simulate draw publish} simulate simulate draw draw publish publish} $action]
    if {[catch {
        foreach step $steps {
            if {$step eq "publish"} {
                publish $folder $documents
            } else {
                $step $folder
            }
        }
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] ni {DATASHEET NOISE}} {
            return -options $options $message
        }
        puts stderr "error: datasheet: $message"
        exit 1
    }
    puts "datasheet: $action done in [expr {[clock seconds] - $start}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    vt::datasheet::main $argv
}
