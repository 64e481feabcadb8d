# Op-amp crossings of the specification's ranges

namespace eval vt::crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/crossings.toml
    variable limits signoff/opamp.limits.toml
    variable folder build/crossings
    variable report runs/crossings.md
    variable cores [expr {[info exists ::env(VT_JOBS)] ? $::env(VT_JOBS) : 2}]

    # corner and supply of each crossing of the ac and cmloop benches
    variable loops {
        tt 3.0  tt 3.6  ss 3.6  ff 3.0
        sf 3.0  sf 3.6  fs 3.0  fs 3.6
        ss_low 3.0  ss_low 3.6  ff_high 3.0  ff_high 3.6
    }

    # temperatures that the rows of the ac and cmloop benches set
    variable temperatures {0 27 100}

    # corner, supply and temperature of each offset crossing
    variable offsets {
        tt 3.6 27  ss 3.0 100  ff 3.6 0  sf 3.0 27  fs 3.0 27  ss_low 3.0 100  ff_high 3.6 0
    }

    # rows of each bench's table, each with the corners that it is judged at
    #
    # An empty list judges the row at every crossing. phase_margin_tt names
    # the typical corner, so it is judged at tt alone.
    variable tables {
        ac {
            dc_gain {} bandwidth {} phase_margin {} phase_margin_tt {tt}
            output_cm_error {} supply_current {}
        }
        cmloop {cm1_phase_margin {} cm2_phase_margin {}}
        offset {offset_sigma {} offset_yield {}}
    }
}

# Read the [[KIND]] entries of a TOML file
#
# Only the one-line forms that the project's configurations use are read:
# strings, numbers, booleans, arrays and inline tables. An inline table is
# kept as its text. Any other line is an error.
proc vt::crossings::entries {path kind} {
    if {![file isfile $path]} {
        error "missing: no file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set result {}
    set current {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $text -> name]} {
            if {$inside} {
                lappend result $current
            }
            set inside [expr {$name eq $kind}]
            set current {}
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]$} $text]} {
            if {$inside} {
                lappend result $current
            }
            set inside 0
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.+)$} $text -> key value]} {
            error "garbled: $path line $number: '$text'"
        }
        set value [toml_value [string trim $value] "$path line $number"]
        if {$inside} {
            if {[dict exists $current $key]} {
                error "garbled: $path line $number: $key given twice"
            }
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend result $current
    }
    return $result
}

# One TOML value of a single line, with a trailing comment dropped
proc vt::crossings::toml_value {text where} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]\s*(#.*)?$} $text -> items]} {
        set result {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            lappend result [toml_value $item $where]
        }
        return $result
    }
    if {[regexp {^(\{[^\}]*\})\s*(#.*)?$} $text -> table]} {
        return $table
    }
    if {[regexp {^([-+]?[0-9.eE+-]+|true|false)\s*(#.*)?$} $text -> word]
            && ([string is double -strict $word] || $word in {true false})} {
        return $word
    }
    error "garbled: $where: '$text' is no value"
}

# The rows of a limits file, by name
#
# Each row is a dict of figure, unit, min, max and samples; a missing bound
# is an empty string and a missing samples is 0.
proc vt::crossings::rows {path} {
    set result [dict create]
    foreach entry [entries $path spec] {
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            error "garbled: $path: a \[\[spec\]\] entry has no name or figure"
        }
        set row [dict create figure [dict get $entry figure] unit "" min "" max "" samples 0]
        foreach key {unit min max samples} {
            if {[dict exists $entry $key]} {
                dict set row $key [dict get $entry $key]
            }
        }
        dict set result [dict get $entry name] $row
    }
    return $result
}

# The corners of some configurations, by name, each a dict of process, res and cap
proc vt::crossings::corners {paths} {
    set result [dict create]
    foreach path $paths {
        foreach entry [entries $path corner] {
            foreach key {name process} {
                if {![dict exists $entry $key]} {
                    error "garbled: $path: a \[\[corner\]\] entry has no $key"
                }
            }
            set corner [dict create process [dict get $entry process] res typ cap typ]
            foreach key {res cap} {
                if {[dict exists $entry $key]} {
                    dict set corner $key [dict get $entry $key]
                }
            }
            dict set result [dict get $entry name] $corner
        }
    }
    return $result
}

# Check that every row of the tables is in the limits with a bound
proc vt::crossings::columns {rows} {
    variable tables
    dict for {bench columns} $tables {
        foreach {name judged} $columns {
            if {![dict exists $rows $name]} {
                error "missing: the limits have no row $name"
            }
            set row [dict get $rows $name]
            if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
                error "garbled: row $name has neither min nor max"
            }
            if {![string match $bench.* [dict get $row figure]]} {
                error "garbled: row $name reads [dict get $row figure], not a figure of bench $bench"
            }
        }
    }
}

# Split one line of a CSV file into its fields
proc vt::crossings::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set character [string index $line $i]
        if {$quoted} {
            if {$character eq "\"" && [string index $line $i+1] eq "\""} {
                append field \"
                incr i
            } elseif {$character eq "\""} {
                set quoted 0
            } else {
                append field $character
            }
        } elseif {$character eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# Read the values.csv that signoff sim leaves, as a list of figures
#
# Each figure is a dict of row, corner, temp, vdd, value, statistic and
# samples. Every line must be a figure of the extracted netlist with the
# row's unit, at a point that names its corner, temperature and supply.
proc vt::crossings::values {path rows} {
    if {![file isfile $path]} {
        error "missing: no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \r\n] \n]
    close $channel
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        error "garbled: $path: the header is not row,where,value,unit,netlist"
    }

    set result {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        set where "$path line $number"
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "garbled: $where: '$line' is not five fields"
        }
        lassign $fields name point value unit netlist
        if {![dict exists $rows $name]} {
            error "garbled: $where: no row $name in the limits"
        }
        set row [dict get $rows $name]
        if {$netlist ne "layout"} {
            error "garbled: $where: the figure is of the $netlist netlist, not the extracted one"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "garbled: $where: '$value' is not a finite number"
        }
        if {$unit ne [dict get $row unit]} {
            error "garbled: $where: unit '$unit', and row $name is in '[dict get $row unit]'"
        }
        set figure [point $point $where]
        if {[dict get $figure samples] != [dict get $row samples]} {
            error "garbled: $where: [dict get $figure samples] samples, and row $name takes [dict get $row samples]"
        }
        set key [list $name [dict get $figure corner] [dict get $figure vdd] [dict get $figure temp]]
        if {[dict exists $seen $key]} {
            error "garbled: $where: row $name is given twice at '$point'"
        }
        dict set seen $key 1
        lappend result [dict merge $figure [dict create row $name value $value]]
    }
    return $result
}

# Read a point of signoff's, such as "tt temp=27.0 vdd=3.6, sigma of 40 samples"
proc vt::crossings::point {text where} {
    if {![regexp {^([\w.+-]+) temp=(\S+) vdd=([^\s,]+)(?:, (\w+) of (\d+) samples)?$} $text \
            -> corner temp vdd statistic samples]
            || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "garbled: $where: the point '$text' does not name its corner, temp and vdd"
    }
    if {$samples eq ""} {
        set samples 0
    }
    return [dict create corner $corner temp $temp vdd $vdd statistic $statistic samples $samples]
}

# The runs of signoff sim, each a dict of name, benches, corner, vdd, temps and arguments
proc vt::crossings::plan {} {
    variable loops
    variable temperatures
    variable offsets
    set result {}
    foreach {corner vdd} $loops {
        lappend result [dict create name loops_${corner}_$vdd benches {ac cmloop} corner $corner \
            vdd $vdd temps $temperatures arguments [list --at vdd=$vdd]]
    }
    foreach {corner vdd temp} $offsets {
        lappend result [dict create name offset_${corner}_$vdd benches {offset} corner $corner \
            vdd $vdd temps [list $temp] arguments [list --at vdd=$vdd --at temp=$temp]]
    }
    return $result
}

# The signoff sim command of one run
proc vt::crossings::command {run} {
    variable config
    variable folder
    variable cores
    return [list signoff sim $config {*}[dict get $run benches] \
        --corner [dict get $run corner] {*}[dict get $run arguments] \
        --out [file join $folder sim [dict get $run name]] -j $cores]
}

# Gather the figures of the planned runs
#
# Each run names its values.csv under values. The result holds figures,
# a dict from {bench row corner vdd temp} to the value, and problems, a
# list of every point that gave no figure. A run whose file is missing
# gives a problem for each of its points; a garbled file is an error.
proc vt::crossings::gather {runs rows} {
    variable tables
    set figures [dict create]
    set problems {}
    foreach run $runs {
        set corner [dict get $run corner]
        set vdd [dict get $run vdd]
        set found [dict create]
        if {[file isfile [dict get $run values]]} {
            foreach figure [values [dict get $run values] $rows] {
                set temp [expr {double([dict get $figure temp])}]
                if {[dict get $figure corner] ne $corner
                        || [dict get $figure vdd] != $vdd
                        || $temp ni [lmap t [dict get $run temps] {expr {double($t)}}]} {
                    error "garbled: [dict get $run values]: a figure at [dict get $figure corner]\
                        [dict get $figure vdd] V [dict get $figure temp] C, outside run [dict get $run name]"
                }
                dict set found [list [dict get $figure row] $temp] [dict get $figure value]
            }
        }
        foreach bench [dict get $run benches] {
            foreach {name judged} [dict get $tables $bench] {
                if {[llength $judged] && $corner ni $judged} {
                    continue
                }
                foreach temp [dict get $run temps] {
                    set key [list $bench $name $corner $vdd $temp]
                    set lookup [list $name [expr {double($temp)}]]
                    if {[dict exists $found $lookup]} {
                        dict set figures $key [dict get $found $lookup]
                    } else {
                        lappend problems "$name at $corner, $vdd V, $temp C: no figure\
                            (see [dict get $run log])"
                    }
                }
            }
        }
    }
    return [dict create figures $figures problems $problems]
}

# Judge one figure against a row: met or miss
proc vt::crossings::judge {value row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $value < $min} {
        return miss
    }
    if {$max ne "" && $value > $max} {
        return miss
    }
    return met
}

# The worst figure of one row over a list of {crossing value} pairs
#
# The worst is the least for a row with a min and the greatest for one
# with a max. Of equal values the first stands. The result is {crossing
# value}, or empty for an empty list.
proc vt::crossings::worst {pairs row} {
    set lower [expr {[dict get $row min] ne ""}]
    set result {}
    foreach pair $pairs {
        lassign $pair crossing value
        if {![llength $result]
                || ($lower && $value < [lindex $result 1])
                || (!$lower && $value > [lindex $result 1])} {
            set result $pair
        }
    }
    return $result
}

# Build the judged tables
#
# The result maps each bench to a dict with lines, a list of {crossing
# cells}, and worst, a dict from row to {crossing value}. A crossing is
# {corner vdd temp}, and a cell is {value status} with status met, miss,
# none (no figure) or skip (not judged at that corner). misses lists every
# miss as {bench row crossing value}.
proc vt::crossings::tabulate {runs gathered rows} {
    variable tables
    set figures [dict get $gathered figures]
    set result [dict create]
    set misses {}
    dict for {bench columns} $tables {
        set lines {}
        set pairs [dict create]
        foreach run $runs {
            if {$bench ni [dict get $run benches]} {
                continue
            }
            set corner [dict get $run corner]
            foreach temp [dict get $run temps] {
                set crossing [list $corner [dict get $run vdd] $temp]
                set cells {}
                foreach {name judged} $columns {
                    set key [list $bench $name $corner [dict get $run vdd] $temp]
                    if {[llength $judged] && $corner ni $judged} {
                        lappend cells [list "" skip]
                    } elseif {![dict exists $figures $key]} {
                        lappend cells [list "" none]
                    } else {
                        set value [dict get $figures $key]
                        set status [judge $value [dict get $rows $name]]
                        lappend cells [list $value $status]
                        dict lappend pairs $name [list $crossing $value]
                        if {$status eq "miss"} {
                            lappend misses [list $bench $name $crossing $value]
                        }
                    }
                }
                lappend lines [list $crossing $cells]
            }
        }
        set worst [dict create]
        foreach {name judged} $columns {
            if {[dict exists $pairs $name]} {
                dict set worst $name [worst [dict get $pairs $name] [dict get $rows $name]]
            }
        }
        if {[llength $lines]} {
            dict set result $bench [dict create lines $lines worst $worst]
        }
    }
    return [dict create tables $result misses $misses problems [dict get $gathered problems]]
}

# A number as the tables print it
proc vt::crossings::shown {value} {
    return [format %.6g $value]
}

# The limit of a row as a table heading shows it
proc vt::crossings::limit {row} {
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "min [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "max [dict get $row max]"
    }
    set unit [dict get $row unit]
    return "[join $parts {, }][expr {$unit eq "" ? "" : " $unit"}]"
}

# Describe a crossing's corner: process, and the resistor and capacitor corner
proc vt::crossings::described {corner corners} {
    if {![dict exists $corners $corner]} {
        error "missing: no corner $corner in the configurations"
    }
    set entry [dict get $corners $corner]
    set passives [expr {[dict get $entry res] eq "typ" && [dict get $entry cap] eq "typ"
        ? "typical" : "R [dict get $entry res], C [dict get $entry cap]"}]
    return [list [dict get $entry process] $passives]
}

# Write the report as Markdown text
#
# header is a dict of run (the command and commit of the runs), written
# (the command and commit that wrote the file) and commands (every signoff
# sim command line).
proc vt::crossings::markdown {result rows corners header} {
    variable tables
    set out {}
    lappend out "# Op-amp at the crossings of the specification's ranges" ""
    lappend out "This file is generated by tools/crossings.tcl from the figures that its runs of signoff sim\
        leave under build/crossings, so edit the script and not this file." ""
    lappend out "| | Command | Commit |" "|---|---|---|"
    lappend out "| Runs | `[dict get $header run command]` | [dict get $header run commit] |"
    lappend out "| This file | `[dict get $header written command]` | [dict get $header written commit] |" ""
    lappend out "Each crossing is a corner of signoff/crossings.toml, which includes signoff/opamp.toml,\
        run on the RC-extracted op-amp with its supply set by `--at vdd`. The R and C corner sets the\
        kit's res_high_po and MIM capacitor models (Rz, Rs and Cc), and the extracted wiring is the\
        same at every corner. The ac and cmloop rows run at 0, 27 and 100 C. Each offset crossing runs\
        the 40 mismatch samples of the offset rows at the temperature shown, with the same seeds, and so\
        the same draws, at every corner." ""
    lappend out "A row is judged at every crossing, supply_current included, although its row names the ff\
        corner at 3.6 V. phase_margin_tt is judged at the tt corner only. A miss is marked **miss**, and\
        a figure that a run did not give is marked **none**." ""

    set misses [dict get $result misses]
    set problems [dict get $result problems]
    lappend out "## Summary" ""
    if {![llength $misses] && ![llength $problems]} {
        lappend out "Every figure was given, and every figure meets its row." ""
    } else {
        if {[llength $misses]} {
            lappend out "| Row | Crossing | Figure | Limit |" "|---|---|---|---|"
            foreach miss $misses {
                lassign $miss bench name crossing value
                set row [dict get $rows $name]
                lappend out "| $name | [crossing_text $crossing] | [shown $value] | [limit $row] |"
            }
            lappend out ""
        }
        foreach problem $problems {
            lappend out "- $problem"
        }
        if {[llength $problems]} {
            lappend out ""
        }
    }

    dict for {bench table} [dict get $result tables] {
        set columns [dict get $tables $bench]
        lappend out "## $bench bench" ""
        set heading "| Corner | Process | R and C | VDD (V) | Temp (C) |"
        set rule "|---|---|---|---|---|"
        foreach {name judged} $columns {
            set row [dict get $rows $name]
            append heading " $name ([dict get $row figure], [limit $row]) |"
            append rule "---|"
        }
        lappend out $heading $rule
        foreach line [dict get $table lines] {
            lassign $line crossing cells
            lassign $crossing corner vdd temp
            lassign [described $corner $corners] process passives
            set text "| $corner | $process | $passives | $vdd | $temp |"
            foreach cell $cells {
                lassign $cell value status
                append text " [switch -- $status {
                    met {shown $value}
                    miss {string cat [shown $value] " **miss**"}
                    none {string cat **none**}
                    skip {string cat "not judged"}
                }] |"
            }
            lappend out $text
        }
        set text "| Worst | | | | |"
        foreach {name judged} $columns {
            if {[dict exists $table worst $name]} {
                lassign [dict get $table worst $name] crossing value
                append text " [shown $value] at [crossing_text $crossing] |"
            } elseif {[llength [dict get $columns $name]]} {
                append text " not judged |"
            } else {
                append text " **none** |"
            }
        }
        lappend out $text ""
    }

    lappend out "## Runs" "" "Each run's output is in build/crossings/logs, under the run's name." ""
    lappend out "```"
    foreach line [dict get $header commands] {
        lappend out $line
    }
    lappend out "```"
    return [join $out \n]\n
}

# A crossing in words, such as "sf, 3.6 V, 27 C"
proc vt::crossings::crossing_text {crossing} {
    lassign $crossing corner vdd temp
    return "$corner, $vdd V, $temp C"
}

# The commit of the worktree, with a mark where it has changes
proc vt::crossings::commit {} {
    variable root
    set hash [exec git -C $root rev-parse HEAD]
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    return [expr {$changes eq "" ? $hash : "$hash, with uncommitted changes"}]
}

# Run one signoff sim command into its log, returning its exit status
proc vt::crossings::simulate {command log} {
    variable root
    variable folder
    set home [file join $root $folder home]
    file mkdir $home
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    set status 0
    try {
        if {[catch {exec {*}$command < /dev/null > $log 2>@1} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "signoff did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        unset ::env(HOME)
        array set ::env $saved
    }
    return $status
}

# The runs of the plan with their values and log files filled in
proc vt::crossings::located {} {
    variable root
    variable folder
    return [lmap run [plan] {
        set name [dict get $run name]
        dict set run values [file join $root $folder sim $name spec values.csv]
        dict set run log [file join $folder logs $name.log]
        set run
    }]
}

# Run every crossing, keeping the command and commit for the report
proc vt::crossings::run {line} {
    variable root
    variable folder
    foreach tool {signoff git} {
        if {[auto_execok $tool] eq ""} {
            error "missing: $tool is not on PATH"
        }
    }
    cd $root
    set runs [located]
    file delete -force [file join $folder sim] [file join $folder logs] [file join $folder manifest.tcl]
    file mkdir [file join $folder logs]
    set manifest [dict create command $line commit [commit]]

    set count 0
    foreach run $runs {
        incr count
        set command [command $run]
        puts "crossings: run $count of [llength $runs], [dict get $run benches] at [dict get $run corner],\
            [dict get $run vdd] V"
        set start [clock seconds]
        set status [simulate $command [dict get $run log]]
        puts "crossings: [dict get $run name] ended with status $status after\
            [expr {[clock seconds] - $start}] s"
        dict lappend manifest commands $command
    }

    set channel [open [file join $folder manifest.tcl] w]
    puts $channel $manifest
    close $channel
}

# Write the report from the runs' figures, returning the number of misses and problems
proc vt::crossings::write {line} {
    variable root
    variable folder
    variable config
    variable limits
    variable report
    cd $root
    set path [file join $folder manifest.tcl]
    if {![file isfile $path]} {
        error "missing: no $path, so the runs have not finished; run 'tclsh tools/crossings.tcl run'"
    }
    set channel [open $path r]
    set manifest [read $channel]
    close $channel
    foreach key {command commit commands} {
        if {![dict exists $manifest $key]} {
            error "garbled: $path has no $key"
        }
    }

    set rows [rows $limits]
    columns $rows
    set corners [corners [list $limits $config]]
    set runs [located]
    set result [tabulate $runs [gather $runs $rows] $rows]
    set header [dict create \
        run [dict create command [dict get $manifest command] commit [dict get $manifest commit]] \
        written [dict create command $line commit [commit]] \
        commands [lmap command [dict get $manifest commands] {join $command}]]

    file mkdir [file dirname $report]
    set channel [open $report w]
    puts -nonewline $channel [markdown $result $rows $corners $header]
    close $channel

    foreach miss [dict get $result misses] {
        lassign $miss bench name crossing value
        puts "crossings: miss: $name is [shown $value] at [crossing_text $crossing],\
            limit [limit [dict get $rows $name]]"
    }
    foreach problem [dict get $result problems] {
        puts "crossings: error: $problem"
    }
    puts "crossings: wrote $report, [llength [dict get $result misses]] miss(es),\
        [llength [dict get $result problems]] figure(s) missing"
    return [list [llength [dict get $result misses]] [llength [dict get $result problems]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set line [join [list tclsh tools/crossings.tcl {*}$argv]]
    set action [lindex $argv 0]
    if {[llength $argv] != 1 || $action ni {run report}} {
        puts stderr "usage: tclsh tools/crossings.tcl run|report"
        exit 2
    }
    if {[catch {
        if {$action eq "run"} {
            vt::crossings::run $line
        }
        vt::crossings::write $line
    } result]} {
        puts stderr "error: crossings: $result"
        exit 2
    }
    lassign $result misses problems
    exit [expr {$problems ? 2 : $misses ? 1 : 0}]
}
