# Op-amp device characterisation

namespace eval characterise {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]

    # Lengths of the sweeps (um)
    variable lengths {0.5 1 1.5 2 3 4 5 8}

    # Lengths of the op-amp's own devices, printed in the summary (um)
    variable design_lengths {nfet {1 2 5} pfet {1 1.5 8}}

    # Mismatch table: name, kind, finger W (um), L (um), fingers a device,
    # drain current a device (A), |VDS| (V)
    variable pairs {
        {pair   pfet 12.5 1.5 16 40e-6  1.5}
        {load   nfet 3    5   8  40e-6  0.95}
        {driver nfet 3.5  1   64 350e-6 1.2}
    }

    variable corners {tt {process tt vdd 3.3 temp 27} ss {process ss vdd 3.0 temp 100} ff {process ff vdd 3.6 temp 0}}
    variable columns {vov vgs vth id_w gm_id gds_id cgg_w gamma}
    variable kinds {nfet pfet}
    variable width 10

    # Grid of characterise.sp, which must print exactly these points
    variable drains {0.6 0.8 1 1.2 1.8 2.4}
    variable overdrives {-0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
    variable noise_drain 1.2
    variable flicker_overdrive 0.2
    variable low_frequency 1e3
    variable high_frequency 10e6

    # Largest |vgs - vth - target| of a settled point (V)
    variable residual_limit 2e-5

    # Mismatch runs, each of at most instances_per_run finger instances
    # because the parse time of a deck grows faster than its size
    variable mismatch_corner {process tt vdd 3.0 temp 27}
    variable samples 200
    variable instances_per_run 320
    variable servo_gain 1000

    # Draws experiment: copies of a one-finger pair of each kind
    variable draw_copies 100
    variable draw_pairs {
        {draws_nfet nfet 1 1 1 5e-6 1.2}
        {draws_pfet pfet 1 1 1 5e-6 1.2}
    }

    variable boltzmann 1.380649e-23
    variable ngspice ngspice
}

source [file join $characterise::root tools ngspice.tcl]

# Stop with a message
proc characterise::fail {message} {
    return -code error -errorcode {CHARACTERISE} $message
}

# Print a progress line at once
proc characterise::say {message} {
    puts $message
    flush stdout
}

# Read one word as a finite number
proc characterise::number {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
            || abs(double($word)) > 1.7976931348623157e308} {
        fail "garbled value '$word' for $what"
    }
    return [expr {double($word)}]
}

# Format a number as the devices file holds it
proc characterise::plain {value} {
    return [format %.6g $value]
}

# Check the kit and return the folder of its combined models
proc characterise::kit {} {
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    if {$pdk ne "sky130A"} {
        fail "PDK $pdk: the characterisation reads the sky130A models only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    foreach part {continuous/models_fet.spice corners/tt.spice rescap/res_typical__cap_typical.spice} {
        if {![file isfile [file join $combined $part]]} {
            fail "PDK_ROOT: no [file join sky130A libs.tech combined $part]"
        }
    }
    return $combined
}

# Kit header of one corner, in the structure of a signoff run
proc characterise::header {combined settings mismatch seed} {
    set process [dict get $settings process]
    set vdd [dict get $settings vdd]
    set temp [dict get $settings temp]
    set lines [list "* run at $process, $vdd V, $temp C"]
    lappend lines ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
    foreach part [list continuous/parameters_fet_$process.spice \
            continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice \
            continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        lappend lines ".include [file join $combined $part]"
    }
    lappend lines ".option seed=$seed" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Write a file whole
proc characterise::spill {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Read a file whole
proc characterise::slurp {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Refuse a log that reports a failed analysis or a missing vector
proc characterise::check_log {stdout stderr} {
    vt::ngspice::check_log $stdout $stderr characterise::fail
}

# Run one deck in its own folder and return its standard output
proc characterise::run_deck {folder deck header extra} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        fail "$ngspice: not found on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set body [slurp $deck]
    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    spill [file join $folder run.sp] "$title\n$header\n$rest"
    spill [file join $folder .spiceinit] "set num_threads=1\n"
    dict for {name text} $extra {
        spill [file join $folder $name] $text
    }

    return [vt::ngspice::run $folder $ngspice characterise::fail]
}

# Read the row, model and noise lines of characterise.sp
#
# Every point of the grid must be printed exactly once, with numbers only,
# so a point that ngspice failed to print stops the run.
proc characterise::parse_sweep {text kinds drains overdrives noise_drain} {
    variable residual_limit
    set fields(row) {vgs vth id gm gds cgg residual}
    set fields(model) {gm gds cgg}
    set fields(noise) {low high total flicker gate}
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {$tag ni {row model noise}} {
            continue
        }
        if {[llength $words] != 4 + [llength $fields($tag)]} {
            fail "$tag line with [llength $words] words, not [expr {4 + [llength $fields($tag)]}]: [string trim $line]"
        }
        lassign $words tag kind vds vov
        if {$kind ni $kinds} {
            fail "$tag line of unknown kind $kind: [string trim $line]"
        }
        set vds [pick [number $vds "VDS in '$line'"] $drains VDS $line]
        set vov [pick [number $vov "Vov in '$line'"] $overdrives Vov $line]
        if {$tag eq "noise" && $vds != $noise_drain} {
            fail "noise line at VDS $vds, not $noise_drain: [string trim $line]"
        }
        set key [list $tag $kind $vds $vov]
        if {[dict exists $result $key]} {
            fail "$tag line repeated for $kind VDS $vds Vov $vov"
        }
        set values [dict create]
        foreach name $fields($tag) word [lrange $words 4 end] {
            dict set values $name [number $word "$name of $kind VDS $vds Vov $vov"]
        }
        dict set result $key $values
    }

    # Check the grid is complete and settled
    foreach kind $kinds {
        foreach vds $drains {
            foreach vov $overdrives {
                set key [list row $kind [plain $vds] [plain $vov]]
                if {![dict exists $result $key]} {
                    fail "no row for $kind VDS $vds Vov $vov"
                }
                set residual [dict get $result $key residual]
                if {abs($residual) > $residual_limit} {
                    fail "$kind VDS $vds Vov $vov did not settle: vgs - vth - Vov is $residual V"
                }
                if {![dict exists $result [list model $kind [plain $vds] [plain $vov]]]} {
                    fail "no model line for $kind VDS $vds Vov $vov"
                }
                if {$vds == $noise_drain && ![dict exists $result [list noise $kind [plain $vds] [plain $vov]]]} {
                    fail "no noise line for $kind VDS $vds Vov $vov"
                }
            }
        }
    }
    return $result
}

# Match a parsed number to one point of the grid
proc characterise::pick {value grid what line} {
    foreach point $grid {
        if {abs($value - $point) < 1e-9} {
            return [plain $point]
        }
    }
    fail "$what $value is not on the grid {$grid}: [string trim $line]"
}

# Turn the parsed lines of one length into table rows, a flicker figure
# and the ratios of @m[gds] to the terminal gds, each {VDS Vov ratio}
proc characterise::tabulate {parsed kind length temp drains overdrives noise_drain} {
    variable flicker_overdrive
    variable low_frequency
    variable high_frequency
    variable width
    variable boltzmann
    set rows [dict create]
    set flicker {}
    set ratios {}
    foreach vds $drains {
        set list {}
        foreach vov $overdrives {
            set point "$kind L $length VDS $vds Vov $vov"
            set row [dict get $parsed [list row $kind [plain $vds] [plain $vov]]]
            dict with row {}
            set id [expr {abs($id)}]
            foreach {name value} [list vth $vth id $id gm $gm gds $gds cgg $cgg] {
                if {$value <= 0} {
                    fail "$name of $point is $value, not positive"
                }
            }
            set model_gds [dict get $parsed [list model $kind [plain $vds] [plain $vov]] gds]
            if {$model_gds <= 0} {
                fail "@m\[gds\] of $point is $model_gds, not positive"
            }
            lappend ratios [list [plain $vds] [plain $vov] [expr {$model_gds / $gds}]]

            set gamma nan
            if {$vds == $noise_drain} {
                set noise [dict get $parsed [list noise $kind [plain $vds] [plain $vov]]]
                foreach {name expected} [list low $low_frequency high $high_frequency] {
                    if {abs([dict get $noise $name] / $expected - 1) > 1e-6} {
                        fail "noise of $point read at [dict get $noise $name] Hz, not $expected Hz"
                    }
                }
                set thermal [expr {[dict get $noise total] - [dict get $noise flicker]}]
                set gamma [expr {$thermal / (4 * $boltzmann * ($temp + 273.15) * $gm)}]
                if {$gamma <= 0} {
                    fail "thermal drain noise of $point is $thermal A^2/Hz, not positive"
                }
                set gamma [plain $gamma]
                if {$vov == $flicker_overdrive} {
                    set gate [dict get $noise gate]
                    if {$gate <= 0} {
                        fail "flicker noise of $point is $gate V^2/Hz, not positive"
                    }
                    set flicker [plain [expr {$gate * $width * $length}]]
                }
            }
            lappend list [list [plain $vov] [plain $vgs] [plain $vth] [plain [expr {$id / $width}]] \
                [plain [expr {$gm / $id}]] [plain [expr {$gds / $id}]] \
                [plain [expr {$cgg / $width}]] $gamma]
        }
        dict set rows [plain $vds] $list
    }
    if {$flicker eq ""} {
        fail "no flicker noise for $kind L $length at Vov $flicker_overdrive"
    }
    return [list $rows $flicker $ratios]
}

# Lowest and highest of a list of ratios, each a list that ends in the ratio
proc characterise::ratio_extremes {ratios} {
    if {![llength $ratios]} {
        fail "no gds ratio to compare"
    }
    set lowest [lindex $ratios 0]
    set highest $lowest
    foreach ratio $ratios {
        if {[lindex $ratio end] < [lindex $lowest end]} {
            set lowest $ratio
        }
        if {[lindex $ratio end] > [lindex $highest end]} {
            set highest $ratio
        }
    }
    return [list $lowest $highest]
}

# Netlist of the copies of one pair, saving every drain and gate
proc characterise::pair_netlist {entry copies} {
    lassign $entry name kind width length fingers current vds
    set lines [list "* $copies copies of $name"]
    set saved {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        foreach device {a b} {
            set drain d${device}_$copy
            set gate g${device}_$copy
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                lappend lines "X[string toupper $device]${copy}_$finger $drain $gate 0 0 sky130_fd_pr__${kind}_g5v0d10v5 w=$width l=$length"
            }
            lappend lines "XHOLD[string toupper $device]$copy $drain $gate hold_$kind idrain=$current vdrain=$vds"
            lappend saved $drain $gate
        }
    }
    lappend lines ".save [join $saved { }]"
    return [join $lines \n]\n
}

# Read the gate voltages of every copy from the print of mismatch.sp
#
# The gates are returned as magnitudes. A drain that is not held within
# twice the servo error of its target stops the run.
proc characterise::parse_mismatch {text entry copies} {
    variable servo_gain
    lassign $entry name kind width length fingers current vds
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([dg][ab]_[0-9]+)\s*=\s*(\S*)\s*$} $line -> vector word]} {
            if {[dict exists $values $vector]} {
                fail "$name: $vector printed twice"
            }
            dict set values $vector [expr {$sign * [number $word "$vector of $name"]}]
        }
    }
    set result {}
    for {set copy 1} {$copy <= $copies} {incr copy} {
        set pair {}
        foreach device {a b} {
            foreach vector [list d${device}_$copy g${device}_$copy] {
                if {![dict exists $values $vector]} {
                    fail "$name: no value for $vector"
                }
            }
            set drain [dict get $values d${device}_$copy]
            set gate [dict get $values g${device}_$copy]
            if {abs($drain - $vds) > 2 * abs($gate) / $servo_gain + 1e-6} {
                fail "$name: drain $device of copy $copy sits at $drain V, not $vds V"
            }
            lappend pair $gate
        }
        lappend result $pair
    }
    if {[dict size $values] != 4 * $copies} {
        fail "$name: [dict size $values] vectors printed, not [expr {4 * $copies}]"
    }
    return $result
}

# Refuse a length outside the kit's model range
proc characterise::check_length {length} {
    set value [number $length "length"]
    if {$value < 0.5 || $value > 20} {
        fail "length $length um is outside 0.5 to 20 um"
    }
}

# Refuse a mismatch entry that is not a legal pair of the kit
proc characterise::check_entry {entry} {
    variable kinds
    variable mismatch_corner
    if {[llength $entry] != 7} {
        fail "mismatch entry {$entry} has [llength $entry] fields, not 7 (name, kind, W, L, fingers, current, VDS)"
    }
    lassign $entry name kind width length fingers current vds
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "mismatch entry name '$name' is not a word"
    }
    if {$kind ni $kinds} {
        fail "mismatch entry $name: kind $kind is not one of $kinds"
    }
    set width [number $width "W of $name"]
    if {$width < 0.42 || $width > 20} {
        fail "mismatch entry $name: W $width um is outside 0.42 to 20 um"
    }
    check_length [lindex $entry 3]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        fail "mismatch entry $name: fingers '$fingers' is not a whole number of at least 1"
    }
    if {[number $current "current of $name"] <= 0} {
        fail "mismatch entry $name: drain current $current A is not positive"
    }
    set vds [number $vds "VDS of $name"]
    set vdd [dict get $mismatch_corner vdd]
    if {$vds <= 0 || $vds > $vdd} {
        fail "mismatch entry $name: VDS $vds V is outside 0 to $vdd V"
    }
}

# Mean and sample standard deviation
proc characterise::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "statistics of $count values"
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

# Correlation coefficient of two equal-length lists
proc characterise::correlation {first second} {
    if {[llength $first] != [llength $second]} {
        fail "correlation of [llength $first] and [llength $second] values"
    }
    lassign [statistics $first] mean_first sigma_first
    lassign [statistics $second] mean_second sigma_second
    if {$sigma_first == 0 || $sigma_second == 0} {
        return 1.0
    }
    set sum 0.0
    foreach x $first y $second {
        set sum [expr {$sum + ($x - $mean_first) * ($y - $mean_second)}]
    }
    return [expr {$sum / ([llength $first] - 1) / $sigma_first / $sigma_second}]
}

# Judge the draws of one kind: a run, its repeat with the same seed, and a
# run with another seed, each a list of {gate_a gate_b} copies
#
# Correlations are held under 4 / sqrt(N), which independent draws pass
# with a probability of about 0.99994.
proc characterise::draws_verdict {first repeat other} {
    set count [llength $first]
    set limit [expr {4.0 / sqrt($count)}]
    set problems {}
    set a [lmap pair $first {lindex $pair 0}]
    set b [lmap pair $first {lindex $pair 1}]
    set c [lmap pair $other {lindex $pair 0}]
    lassign [statistics $a] mean sigma
    if {$sigma == 0} {
        lappend problems "every copy draws the same device A"
    }
    set report [dict create count $count limit $limit sigma $sigma]
    foreach {name x y} [list devices $a $b copies [lrange $a 0 end-1] [lrange $a 1 end] seeds $a $c] {
        set value [correlation $x $y]
        dict set report $name $value
        if {abs($value) >= $limit} {
            lappend problems "correlation of $name is [format %.3f $value], limit [format %.3f $limit]"
        }
    }
    if {$repeat ne $first} {
        lappend problems "the same seed gave other draws"
    }
    if {$other eq $first} {
        lappend problems "another seed gave the same draws"
    }
    dict set report problems $problems
    return $report
}

# Run the copies of one pair in as many decks as the sample count needs
proc characterise::sample_pair {combined entry samples base_seed label} {
    variable folder
    variable root
    variable mismatch_corner
    variable instances_per_run
    check_entry $entry
    file delete -force [file join $root build devices $label]
    set fingers [lindex $entry 4]
    set per_run [expr {max(1, $instances_per_run / (2 * $fingers))}]
    set runs [expr {($samples + $per_run - 1) / $per_run}]
    set result {}
    for {set run 0} {$run < $runs} {incr run} {
        set copies [expr {min($per_run, $samples - $run * $per_run)}]
        set seed [expr {$base_seed + $run}]
        say "$label: run [expr {$run + 1}] of $runs, $copies copies, seed $seed"
        set header [header $combined $mismatch_corner 1 $seed]
        set output [run_deck [file join $root build devices $label run$run] \
            [file join $folder mismatch.sp] $header \
            [dict create pairs.spice [pair_netlist $entry $copies]]]
        lappend result {*}[parse_mismatch $output $entry $copies]
    }
    return $result
}

# Check that every copy and every seed draws its own mismatch
proc characterise::check_draws {combined} {
    variable draw_pairs
    variable draw_copies
    set reports [dict create]
    foreach entry $draw_pairs {
        set name [lindex $entry 0]
        say "draws $name: seeds 1, 1 and 2, $draw_copies copies each"
        set first [sample_pair $combined $entry $draw_copies 1 draws/${name}_seed1]
        set repeat [sample_pair $combined $entry $draw_copies 1 draws/${name}_repeat]
        set other [sample_pair $combined $entry $draw_copies 2 draws/${name}_seed2]
        set report [draws_verdict $first $repeat $other]
        say [format "draws %s: sigma of gate A %.3g mV, correlation devices %.3f, copies %.3f, seeds %.3f, limit %.3f" \
            $name [expr {[dict get $report sigma] * 1e3}] [dict get $report devices] \
            [dict get $report copies] [dict get $report seeds] [dict get $report limit]]
        if {[llength [dict get $report problems]]} {
            fail "draws $name: [join [dict get $report problems] {; }]"
        }
        say "draws $name: independent, and the same seed repeats exactly"
        dict set reports $name $report
    }
    return $reports
}

# Sweep every corner and length
proc characterise::sweep_all {combined} {
    variable folder
    variable root
    variable corners
    variable lengths
    variable design_lengths
    variable kinds
    variable width
    variable drains
    variable overdrives
    variable noise_drain
    set sweep [dict create]
    set flicker [dict create]
    set ratios [dict create]
    if {![llength $lengths]} {
        fail "no length to sweep"
    }
    foreach length $lengths {
        check_length $length
    }
    if {[llength [lsort -unique [lmap length $lengths {plain $length}]]] != [llength $lengths]} {
        fail "lengths {$lengths} name one length twice"
    }
    set swept [lmap length $lengths {plain $length}]
    dict for {kind list} $design_lengths {
        foreach length $list {
            if {[plain [number $length "design length of $kind"]] ni $swept} {
                fail "design length $length um of $kind is not among the swept lengths {$lengths}"
            }
        }
    }
    dict for {corner settings} $corners {
        foreach length $lengths {
            say "sweep $corner L $length um"
            set header "[header $combined $settings 0 1]\n.param width=$width length=$length"
            set output [run_deck [file join $root build devices sweep ${corner}_l$length] \
                [file join $folder characterise.sp] $header {}]
            set parsed [parse_sweep $output $kinds $drains $overdrives $noise_drain]
            foreach kind $kinds {
                lassign [tabulate $parsed $kind $length [dict get $settings temp] \
                    $drains $overdrives $noise_drain] rows value comparison
                dict for {vds list} $rows {
                    dict set sweep $kind [plain $length] $corner $vds $list
                }
                dict set flicker $kind [plain $length] $corner $value
                dict set ratios $kind [plain $length] $corner $comparison
            }
        }
    }
    return [list $sweep $flicker $ratios]
}

# Sample every entry of the mismatch table
proc characterise::mismatch_all {combined} {
    variable pairs
    variable samples
    if {![regexp {^[1-9][0-9]*$} $samples] || $samples < 2} {
        fail "samples '$samples' is not a whole number of at least 2"
    }
    set result [dict create]
    set index 0
    foreach entry $pairs {
        lassign $entry name kind width length fingers current vds
        if {[dict exists $result $name]} {
            fail "mismatch entry $name appears twice"
        }
        say "mismatch $name: $samples samples of $fingers fingers of $kind W $width L $length a device"
        set copies [sample_pair $combined $entry $samples [expr {1000 * $index + 1}] mismatch/$name]
        set differences [lmap pair $copies {expr {[lindex $pair 0] - [lindex $pair 1]}}]
        lassign [statistics $differences] mean sigma
        set coefficient [expr {$sigma * sqrt($width * $length * $fingers)}]
        dict set result $name [list kind $kind w [plain $width] l [plain $length] \
            fingers $fingers id [plain $current] vds [plain $vds] samples [llength $differences] \
            sigma [plain $sigma] mean [plain $mean] coefficient [plain $coefficient]]
        incr index
    }
    return $result
}

# Write the devices file whole, or not at all
proc characterise::write_devices {path sweep flicker mismatch} {
    variable corners
    variable columns
    variable noise_drain
    variable flicker_overdrive
    variable mismatch_corner
    set lines [list "# Device characterisation, generated by blocks/opamp/characterise.tcl; do not edit" ""]
    lappend lines "namespace eval devices \{"
    lappend lines "    variable corners [list $corners]"
    lappend lines "    variable columns [list $columns]"
    lappend lines "    # sweep KIND L CORNER VDS -> list of rows in the order of columns, Vov ascending"
    lappend lines "    # gm, gds and cgg are terminal values from an AC analysis at 1 Hz, and cgg includes overlap"
    lappend lines "    # gamma is measured at VDS $noise_drain V only and is nan in the other rows"
    lappend lines "    variable sweep \[dict create\]"
    dict for {kind byLength} $sweep {
        dict for {length byCorner} $byLength {
            dict for {corner byDrain} $byCorner {
                dict for {vds rows} $byDrain {
                    lappend lines "    dict set sweep $kind $length $corner $vds [list $rows]"
                }
            }
        }
    }
    lappend lines "    # KIND L CORNER -> flicker Svg*W*L at 1 kHz, VDS $noise_drain V and Vov $flicker_overdrive V (V^2 um^2/Hz)"
    lappend lines "    variable flicker \[dict create\]"
    dict for {kind byLength} $flicker {
        dict for {length byCorner} $byLength {
            dict for {corner value} $byCorner {
                lappend lines "    dict set flicker $kind $length $corner $value"
            }
        }
    }
    dict with mismatch_corner {
        lappend lines "    # NAME -> gate-voltage difference of a pair at $process, $temp C and $vdd V (V, V um)"
    }
    lappend lines "    variable mismatch \[dict create\]"
    dict for {name values} $mismatch {
        lappend lines "    dict set mismatch $name [list $values]"
    }
    lappend lines "\}"
    set partial $path.partial
    try {
        spill $partial [join $lines \n]\n
        file rename -force $partial $path
    } on error {message options} {
        file delete -force $partial
        return -options $options $message
    }
}

# Print Vth, gm/id and gm/gds at the design lengths, the spread of
# @m[gds] against the terminal gds, and the mismatch table
proc characterise::summary {sweep ratios mismatch} {
    variable corners
    variable kinds
    variable design_lengths
    variable noise_drain
    variable flicker_overdrive

    # Print the design lengths
    say "summary at Vov $flicker_overdrive V and VDS $noise_drain V"
    say [format "%-5s %-6s %5s %8s %8s %8s %12s" kind corner L vth gm/id gm/gds @m\[gds\]/gds]
    foreach kind $kinds {
        foreach corner [dict keys $corners] {
            foreach length [dict get $design_lengths $kind] {
                set row [lsearch -inline -index 0 -real \
                    [dict get $sweep $kind [plain $length] $corner [plain $noise_drain]] $flicker_overdrive]
                set ratio [lsearch -inline -index 1 -real [lsearch -all -inline -index 0 -real \
                    [dict get $ratios $kind [plain $length] $corner] $noise_drain] $flicker_overdrive]
                if {$row eq "" || $ratio eq ""} {
                    fail "no point at Vov $flicker_overdrive V and VDS $noise_drain V for $kind L $length $corner"
                }
                lassign $row vov vgs vth id_w gm_id gds_id
                say [format "%-5s %-6s %5s %8.4f %8.3f %8.1f %12.3f" $kind $corner $length \
                    $vth $gm_id [expr {$gm_id / $gds_id}] [lindex $ratio end]]
            }
        }
    }

    # Print the extremes of @m[gds] against the terminal gds
    say "@m\[gds\] / terminal gds over every corner, VDS and Vov"
    say [format "%-5s %5s %7s %-22s %7s %s" kind L lowest at highest at]
    dict for {kind byLength} $ratios {
        dict for {length byCorner} $byLength {
            set all {}
            dict for {corner list} $byCorner {
                foreach ratio $list {
                    lappend all [list $corner {*}$ratio]
                }
            }
            lassign [ratio_extremes $all] lowest highest
            set places [lmap ratio [list $lowest $highest] {
                lassign $ratio corner vds vov
                format "%s VDS %s Vov %s" $corner $vds $vov
            }]
            say [format "%-5s %5s %7.3f %-22s %7.3f %s" $kind $length \
                [lindex $lowest end] [lindex $places 0] [lindex $highest end] [lindex $places 1]]
        }
    }

    # Print the mismatch table
    say [format "%-8s %-5s %8s %10s %10s %7s" pair kind sigma_mV coef_mVum mean_uV samples]
    dict for {name values} $mismatch {
        say [format "%-8s %-5s %8.4f %10.3f %10.2f %7d" $name [dict get $values kind] \
            [expr {[dict get $values sigma] * 1e3}] [expr {[dict get $values coefficient] * 1e3}] \
            [expr {[dict get $values mean] * 1e6}] [dict get $values samples]]
    }
}

# Run every stage and write the devices file at the end
proc characterise::generate {output} {
    set start [clock milliseconds]
    set combined [kit]
    check_draws $combined
    lassign [sweep_all $combined] sweep flicker ratios
    set mismatch [mismatch_all $combined]
    write_devices $output $sweep $flicker $mismatch
    summary $sweep $ratios $mismatch
    say "wrote $output in [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
}

proc characterise::main {arguments} {
    variable root
    switch -- $arguments {
        "" {
            generate [file join $root blocks opamp devices.tcl]
        }
        draws {
            check_draws [kit]
        }
        default {
            fail "usage: tclsh blocks/opamp/characterise.tcl ?draws?"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $::argv} message options]} {
        if {[dict get $options -errorcode] eq "CHARACTERISE"} {
            puts stderr "error: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
