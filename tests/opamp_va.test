# Op-amp Verilog-A model against the schematic of record

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $vt::test::root tests bench_support.tcl]
source [file join $vt::test::root tools vacompare.tcl]
namespace import ::tcltest::*
puts "opamp_va.test: the op-amp's Verilog-A model against its schematic at tt, 3.3 V and 27 C"

namespace eval vt::va {
    variable cases [file join $vt::test::root tests cases va]
    variable fixtures [file join $vt::test::root tests fixtures va]
    variable source [file join $vt::test::root blocks opamp opamp.va]
    variable folder [vt::test::scratch va]
    variable runs [dict create]
    variable decks {openloop slew}
}

# Compile the model once into the test's own folder, as the Makefile does
proc vt::va::library {} {
    variable source
    variable folder
    set path [file join $folder opamp.osdi]
    if {[file isfile $path]} {
        return $path
    }
    if {[auto_execok openvaf] eq ""} {
        error "openvaf: not found on PATH"
    }
    puts "opamp_va.test: compiling [file tail $source] with openvaf"
    set result [vt::test::run openvaf --target_cpu generic $source -o $path]
    if {[dict get $result status] != 0 || ![file isfile $path]} {
        error "openvaf: [string trim [dict get $result stdout]\n[dict get $result stderr]]"
    }
    return $path
}

# Netlist and run options of one view
#
# The model view takes parameters on its .model line. With load 0 it is
# run without the OSDI library.
proc vt::va::view {view {parameters ""} {load 1}} {
    set blocks [file join $vt::test::root blocks opamp]
    switch -- $view {
        transistor {
            return [list [vt::test::slurp [file join $blocks opamp.spice]] -kit tt]
        }
        model {
            set netlist [vt::test::slurp [file join $blocks opamp_va.spice]]
            if {![regsub -line {^(\.model opamp_va_model opamp_va)$} $netlist "\\1 $parameters" netlist]} {
                error "view: no .model line for opamp_va in opamp_va.spice"
            }
            set init [expr {$load ? [list "osdi [library]"] : {}}]
            return [list $netlist -init $init]
        }
    }
    error "view: no view $view"
}

# Run the open-loop and slew benches on one view once, keeping the result
#
# The result holds ngspice's output of both runs, with a line that reports
# an error for a run that ended with a non-zero status, and the row counts
# of each deck.
proc vt::va::run {view {parameters ""} {load 1}} {
    variable runs
    variable decks
    set key [list $view $parameters $load]
    if {[dict exists $runs $key]} {
        return [dict get $runs $key]
    }
    set options [lassign [view $view $parameters $load] netlist]
    set text ""
    set rows [dict create]
    foreach deck $decks {
        set about [expr {$parameters eq "" ? "" : " with $parameters"}]
        if {!$load} {
            append about " without its OSDI library"
        }
        puts "opamp_va.test: running $deck on the $view view$about"
        set result [vt::bench::run $deck $netlist {*}$options]
        append text [dict get $result stdout] \n [dict get $result stderr] \n
        if {[dict get $result status] != 0} {
            append text "Error: $deck: ngspice ended with status [dict get $result status]\n"
        }
        dict set rows $deck [dict get $result rows]
    }
    set result [dict create text $text rows $rows]
    dict set runs $key $result
    return $result
}

# The check on two views, as text: the table, or the error
proc vt::va::verdict {model transistor} {
    if {[catch {vt::vacompare::check $model $transistor} message]} {
        return [list fail $message]
    }
    return [list pass $message]
}

# A committed output of a view
proc vt::va::output {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "case: no $path"
    }
    return [vt::test::slurp $path]
}

# The transistor view's figures with one line's number replaced
proc vt::va::edited {figure value} {
    variable fixtures
    set text [output $fixtures transistor.out]
    set count [regsub -line "^$figure = \\S+$" $text "$figure = $value" text]
    if {$count != 1} {
        error "edited: $figure is printed $count times in transistor.out"
    }
    return $text
}

# Both views at tt
test opamp_va-1.1 {the model and the schematic agree on all five figures within their limits} -body {
    set model [dict get [vt::va::run model] text]
    set transistor [dict get [vt::va::run transistor] text]
    set table [vt::vacompare::check $model $transistor]
    puts $table
    lsort -unique [lmap line [lrange [split $table \n] 1 end] {lindex $line end}]
} -result pass

test opamp_va-1.2 {each view ran both benches to their exact point counts} -body {
    list [dict get [vt::va::run model] rows] [dict get [vt::va::run transistor] rows]
} -result {{openloop {1 161} slew {1 401}} {openloop {1 161} slew {1 401}}}

test opamp_va-1.3 {the two views are different circuits, not one run twice} -body {
    set model [vt::vacompare::figures model [dict get [vt::va::run model] text]]
    set transistor [vt::vacompare::figures transistor [dict get [vt::va::run transistor] text]]
    lmap name [vt::vacompare::names] {expr {[dict get $model $name] != [dict get $transistor $name]}}
} -result {1 1 1 1 1}

test opamp_va-1.4 {a model that slews at 70 % fails on slew_v_us alone} -body {
    lassign [vt::va::verdict [dict get [vt::va::run model islew=23.8e-6] text] \
        [dict get [vt::va::run transistor] text]] verdict message
    list $verdict [regexp -all {(\w+) is [-0-9.e+]+ \S+ in the model} [lindex [split $message \n] 0]] \
        [string match "slew_v_us is *" $message]
} -result {fail 1 1}

test opamp_va-1.5 {a model view without the OSDI library fails as an ngspice error} -body {
    vt::va::verdict [dict get [vt::va::run model "" 0] text] [dict get [vt::va::run transistor] text]
} -match glob -result {fail {model: ngspice reported: *}}

# Each limit just inside and just past, with the model above and below
set limits [vt::va::output $vt::va::cases limits.txt]
foreach line [split $limits \n] {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    lassign $line name figure value expected
    test opamp_va-2.$name "$figure of $value against transistor.out: $expected" -body {
        set model [vt::va::edited $figure $value]
        set transistor [vt::va::output $vt::va::fixtures transistor.out]
        set rows [vt::vacompare::compare [vt::vacompare::figures model $model] \
            [vt::vacompare::figures transistor $transistor]]
        set failed [lmap row $rows {expr {[lindex $row end] eq "fail" ? [lindex $row 0] : [continue]}}]
        list [lindex [vt::va::verdict $model $transistor] 0] $failed
    } -result [list $expected [expr {$expected eq "fail" ? $figure : ""}]]
}

test opamp_va-2.0 {every figure has four limit cases} -body {
    set counts [dict create]
    foreach line [split $limits \n] {
        if {![string match "#*" $line] && [string trim $line] ne ""} {
            dict incr counts [lindex $line 1]
        }
    }
    lmap name [vt::vacompare::names] {dict get $counts $name}
} -result {4 4 4 4 4}

# Missing and garbled output, in either view
foreach {name message} {
    missing_slew.out {no slew_v_us}
    empty.out {no ol_gain_db}
    garbled_ugf.out {garbled line: ugf_mhz = 4.43257800O0e+01}
    nan_idd.out {garbled line: idd_ma = nan}
    cut_short.out {garbled line: slew_v_us =}
    twice_gain.out {ol_gain_db printed 2 times}
    error_line.out {ngspice reported: Error: opamp slew: the differential output moved less than 90 % of the step}
} {
    test opamp_va-3.$name.model "a model output $name fails: $message" -body {
        vt::va::verdict [vt::va::output $vt::va::cases $name] [vt::va::output $vt::va::fixtures transistor.out]
    } -result [list fail "model: $message"]

    test opamp_va-3.$name.transistor "a transistor output $name fails: $message" -body {
        vt::va::verdict [vt::va::output $vt::va::fixtures transistor.out] [vt::va::output $vt::va::cases $name]
    } -result [list fail "transistor: $message"]
}

test opamp_va-3.1 {a transistor figure of 0 leaves a relative limit undefined and fails} -body {
    vt::va::verdict [vt::va::output $vt::va::fixtures transistor.out] [vt::va::edited ugf_mhz 0]
} -result {fail {transistor: ugf_mhz of 0.0 MHz is not above 0, so a relative limit cannot apply}}

test opamp_va-3.2 {a case file that is missing is an error of the test, not a pass} -body {
    vt::va::output $vt::va::cases no_such_case.out
} -returnCodes error -match glob -result {case: no */no_such_case.out}

# The open-loop and slew benches on behavioural op-amps
#
# These cases hold no kit device, so they run without the kit's models.
# Cases named without a folder come from tests/cases/opamp.
namespace eval vt::va {
    variable behavioural [file join $vt::test::root tests cases opamp]
    variable benches [file join $vt::test::root benches opamp]
    variable bench_runs [dict create]
    variable pi 3.141592653589793
}

# Run a bench on a behavioural case once
proc vt::va::bench {deck name} {
    variable bench_runs
    variable behavioural
    variable cases
    if {![dict exists $bench_runs $deck $name]} {
        set path [file join $behavioural $name.spice]
        if {[string match va/* $name]} {
            set path [file join $cases [string range $name 3 end].spice]
        }
        if {![file isfile $path]} {
            error "case: no $path"
        }
        puts "opamp_va.test: running $deck on $name"
        dict set bench_runs $deck $name [vt::bench::run $deck [vt::test::slurp $path]]
    }
    return [dict get $bench_runs $deck $name]
}

# Numbers of the .param lines of a deck or case, with SPICE suffixes
proc vt::va::params {path} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set result [dict create]
    foreach line [split [vt::test::slurp $path] \n] {
        if {![string match -nocase ".param *" $line]} {
            continue
        }
        foreach pair [lrange $line 1 end] {
            if {[regexp -nocase {^(\w+)=([-+0-9.e]+)(meg|[fpnumkg])?$} $pair -> name number suffix]} {
                set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
                dict set result $name [expr {$number * $factor}]
            }
        }
    }
    return $result
}

# Open-loop gain magnitude of a case of loop_a.spice at f
#
# Each output is driven from a0 vid / 2 / ((1 + s/w1)(1 + s/w2)) through ro
# into RL, CL and R2 in series with R1, since the junction of R1 and R2 is
# at AC ground through R1 and the inductor is open. The common-mode
# feedback carries no differential current.
proc vt::va::open_gain {name f} {
    variable benches
    variable behavioural
    variable cases
    variable pi
    set bench [params [file join $benches openloop.sp]]
    set path [expr {[string match va/* $name] ? [file join $cases [string range $name 3 end].spice]
        : [file join $behavioural $name.spice]}]
    set p [params $path]
    set conductance [expr {1.0 / [dict get $bench rload] + 1.0 / ([dict get $bench r1] + [dict get $bench r2])}]
    set ro [dict get $p ro]
    set divider [expr {hypot(1 + $ro * $conductance, $ro * 2 * $pi * $f * [dict get $bench cload])}]
    return [expr {[dict get $p a0] / $divider / hypot(1, $f / [dict get $p f1]) / hypot(1, $f / [dict get $p f2])}]
}

# Frequency at which the open-loop gain of a case falls through 1
proc vt::va::open_unity {name} {
    set low 10.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[open_gain $name $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Step response of a case of transient_a.spice in the slew bench
#
# The loop gain is a0 / 2 with one pole, so the differential output moves
# towards vstep a0 / (a0 + 2) with tau = 2 / wt a0 / (a0 + 2). After the
# input ramp of tedge from tstart, y = F (1 - K exp(-(t - tstart) / tau))
# with K = tau / tedge (exp(tedge / tau) - 1).
proc vt::va::step_response {name t} {
    variable benches
    variable cases
    variable behavioural
    set bench [params [file join $benches slew.sp]]
    set path [expr {[string match va/* $name] ? [file join $cases [string range $name 3 end].spice]
        : [file join $behavioural $name.spice]}]
    set p [params $path]
    set a0 [dict get $p a0]
    set tau [expr {2.0 / [dict get $p wt] * $a0 / ($a0 + 2)}]
    set edge [dict get $bench tedge]
    set gain [expr {[dict get $bench vstep] * $a0 / ($a0 + 2)}]
    set k [expr {$tau / $edge * (exp($edge / $tau) - 1)}]
    return [list [expr {$gain * (1 - $k * exp(-($t - [dict get $bench tstart]) / $tau))}] $tau $gain $k]
}

# Closed-form figures of the slew bench on a case: the move, the rate and the drift over the last 10 ns
proc vt::va::slew_expected {name} {
    lassign [step_response $name 80e-9] end tau gain k
    set before [lindex [step_response $name 70e-9] 0]
    set rate [expr {0.6 * $end / ($tau * log((1 - 0.2 * $end / $gain) / (1 - 0.8 * $end / $gain))) / 1e6}]
    return [list $end $rate [expr {($end - $before) / $end}]]
}

test opamp_va-4.1 {openloop on loop_a prints the closed-form gain at 10 Hz and unity-gain frequency} -body {
    set result [vt::va::bench openloop loop_a]
    set gain [expr {20 * log10([vt::va::open_gain loop_a 10])}]
    set unity [expr {[vt::va::open_unity loop_a] / 1e6}]
    puts [format "opamp_va.test: loop_a ol_gain_db %.4f (closed form %.4f), ugf_mhz %.4f (%.4f)" \
        [vt::bench::figure $result ol_gain_db] $gain [vt::bench::figure $result ugf_mhz] $unity]
    list [expr {abs([vt::bench::figure $result ol_gain_db] - $gain) < 0.01}] \
        [vt::bench::near [vt::bench::figure $result ugf_mhz] $unity 0.002] \
        [vt::bench::near [vt::bench::figure $result out_cm_mv] 1200 1e-6] \
        [vt::bench::near [vt::bench::figure $result idd_ma] 1.0 1e-6]
} -result {1 1 1 1}

test opamp_va-4.2 {openloop prints the output common mode of a case 20 mV above VOCM} -body {
    vt::bench::near [vt::bench::figure [vt::va::bench openloop cm_plus20] out_cm_mv] 1220 1e-6
} -result 1

set openloop_figures {ol_gain_db ugf_mhz out_cm_mv idd_ma}
foreach {name message} {
    va/open_gain_1p03 {}
    va/open_gain_0p97 {no non-inverting gain above 1 at 10 Hz}
    residue_0p093 {}
    residue_0p105 {the outputs answer a differential input with a common mode}
    no_op {no operating point}
    swapped_inputs {no non-inverting gain above 1 at 10 Hz}
    open_output {the outputs answer a differential input with a common mode}
} {
    set about [expr {$message eq "" ? "runs and prints every figure" : "refuses: $message"}]
    test opamp_va-4.3.$name "openloop on $name $about" -body {
        vt::bench::outcome [vt::va::bench openloop $name] "opamp openloop" $openloop_figures
    } -result [expr {$message eq "" ? [list 1 $openloop_figures {}] : [list 0 {} $message]}]
}

foreach name {other_name cut_short} {
    test opamp_va-4.4.$name "openloop on $name fails without figures" -body {
        lrange [vt::bench::outcome [vt::va::bench openloop $name] "opamp openloop" $openloop_figures] 0 1
    } -result {0 {}}
}

test opamp_va-4.5 {the open-loop gain cases lie where their names say} -body {
    list [format %.4f [vt::va::open_gain va/open_gain_1p03 10]] [format %.4f [vt::va::open_gain va/open_gain_0p97 10]]
} -result {1.0300 0.9700}

test opamp_va-5.1 {slew on a one-pole loop prints the closed-form rate between 20 % and 80 %} -body {
    set value [vt::bench::figure [vt::va::bench slew transient_a] slew_v_us]
    set expected [lindex [vt::va::slew_expected transient_a] 1]
    puts [format "opamp_va.test: transient_a slew_v_us %.4f (closed form %.4f)" $value $expected]
    vt::bench::near $value $expected 0.002
} -result 1

test opamp_va-5.2 {the slew bench holds exactly 401 points} -body {
    dict get [vt::va::bench slew transient_a] rows
} -result {1 401}

foreach {name message} {
    va/slew_move_0p901 {}
    va/slew_move_0p899 {the differential output moved less than 90 % of the step}
    va/slew_still_0p0099 {}
    va/slew_still_0p0101 {the differential output still moves over the last 10 ns}
    no_op {no operating point}
} {
    set about [expr {$message eq "" ? "runs and prints slew_v_us" : "refuses: $message"}]
    test opamp_va-5.3.$name "slew on $name $about" -body {
        vt::bench::outcome [vt::va::bench slew $name] "opamp slew" slew_v_us
    } -result [expr {$message eq "" ? {1 slew_v_us {}} : [list 0 {} $message]}]
}

foreach name {other_name cut_short} {
    test opamp_va-5.4.$name "slew on $name fails without figures" -body {
        lrange [vt::bench::outcome [vt::va::bench slew $name] "opamp slew" slew_v_us] 0 1
    } -result {0 {}}
}

test opamp_va-5.5 {the slew limit cases lie where their names say} -body {
    lmap name {va/slew_move_0p901 va/slew_move_0p899 va/slew_still_0p0099 va/slew_still_0p0101} {
        lassign [vt::va::slew_expected $name] end rate drift
        if {[string match *move* $name]} {
            format %.4f $end
        } else {
            format %.5f $drift
        }
    }
} -result {0.9010 0.8990 0.00990 0.01010}

test opamp_va-5.6 {a case file that is missing is an error of the test, not a run} -body {
    vt::va::bench slew no_such_case
} -returnCodes error -match glob -result {case: no */no_such_case.spice}

file delete -force $vt::va::folder
cleanupTests
