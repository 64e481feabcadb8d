# Op-amp noise bench and its figures script

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $vt::test::root tests bench_support.tcl]
namespace import ::tcltest::*
puts "opamp_noise.test: benches/opamp/noise.tcl on synthetic spectra, and noise.sp on behavioural op-amps"

set cases [file join $vt::test::root tests cases noise]
set script [file join $vt::test::root benches opamp noise.tcl]
source $script

namespace eval vt::noise {
    variable figures {vn_nv corner_khz floor_nv floor_khz r_share_nv rl_share_nv shares_ratio}
    variable runs [dict create]
    variable four_kt [expr {4 * 1.380649e-23 * 300.15}]
}

# Sweep points as ngspice steps them, from start to stop at n a decade
proc vt::noise::sweep {start stop perdecade} {
    set result {}
    set step [expr {10 ** (1.0 / $perdecade)}]
    set count [expr {int(round(log10($stop / $start) * $perdecade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start * $step ** $i}]
    }
    return $result
}

# Densities of a white floor w with 1/f noise below fk, straight on log-log axes
proc vt::noise::bent {frequencies w fk} {
    lmap f $frequencies {expr {$f < $fk ? $w * sqrt($fk / $f) : $w}}
}

# A density list with the point nearest each given frequency scaled
proc vt::noise::scaled {frequencies densities changes} {
    foreach {frequency factor} $changes {
        set best 0
        for {set i 0} {$i < [llength $frequencies]} {incr i} {
            if {abs(log([lindex $frequencies $i] / $frequency))
                    < abs(log([lindex $frequencies $best] / $frequency))} {
                set best $i
            }
        }
        lset densities $best [expr {[lindex $densities $best] * $factor}]
    }
    return $densities
}

# Write spectrum.txt as the deck does, with a transfer of 3 unless given
proc vt::noise::spectrum {folder frequencies densities {transfer 3.0}} {
    set channel [open [file join $folder spectrum.txt] w]
    puts $channel " frequency         onoise_spectrum   transfer          ac_frequency     "
    foreach f $frequencies d $densities {
        puts $channel [format " %.10e  %.10e  %.10e  %.10e " $f [expr {$d * $transfer}] $transfer $f]
    }
    close $channel
}

# Write details.txt from a dict of device names and values, with its total
proc vt::noise::details {folder devices {transfer 3.0} {frequency 1e7}} {
    set sum 0.0
    dict for {name value} $devices {
        if {![regexp {\.(id|1overf)$|_(thermal|1overf)$} $name]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    set channel [open [file join $folder details.txt] w]
    puts $channel [format "frequency = %.10e" $frequency]
    puts $channel [format "inoise_spectrum = %.10e" [expr {sqrt($sum) / $transfer}]]
    dict for {name value} $devices {
        puts $channel [format "%s = %.10e" $name $value]
    }
    puts $channel [format "onoise_spectrum = %.10e" [expr {sqrt($sum)}]]
    puts $channel [format "transfer = %.10e" $transfer]
    close $channel
}

# Devices of an op-amp with 10 nV/rtHz at its pins through a transfer of 3
proc vt::noise::amplifier {{scale 1.0}} {
    set pair [expr {$scale * 3 * 8e-9 / sqrt(16)}]
    set load [expr {$scale * 3 * 6e-9}]
    set result [dict create]
    foreach finger {xa1 xa2 xb1 xb2 xa3 xa4 xb3 xb4 xa5 xa6 xb5 xb6 xa7 xa8 xb7 xb8} {
        set device onoise.m.xdut.xm1m2.$finger.msky130_fd_pr__pfet_g5v0d10v5
        dict set result $device $pair
        dict set result $device.id [expr {$pair * 0.99}]
        dict set result $device.1overf [expr {$pair * 0.1}]
    }
    dict set result onoise.m.xdut.xm3m4.xa1.msky130_fd_pr__nfet_g5v0d10v5 $load
    dict set result onoise.m.xdut.xm3m4.xa1.msky130_fd_pr__nfet_g5v0d10v5.id $load
    dict set result onoise_r.xdut.xrz.xra1.x0.rbody 0.0
    dict set result onoise_r.xdut.xrz.xra1.x0.rbody_thermal 0.0
    foreach {name value} {r1p 24e-9 r1n 24e-9 r2p 17e-9 r2n 17e-9 rlp 0.4e-9 rln 0.4e-9} {
        dict set result onoise_$name $value
        dict set result onoise_${name}_thermal $value
        dict set result onoise_${name}_1overf 0.0
    }
    return $result
}

# Result of a command, or "refused: MESSAGE" where the script refuses
proc vt::noise::attempt {args} {
    if {[catch {uplevel 1 $args} result options]} {
        if {[dict get $options -errorcode] eq {NOISE REFUSED}} {
            return "refused: $result"
        }
        return -options $options $result
    }
    return $result
}

# Run a body with folder set to a scratch folder and each binding set
proc vt::noise::in_folder {body {bindings {}}} {
    set folder [vt::test::scratch noise]
    try {
        return [attempt apply [list [list folder {*}[dict keys $bindings]] $body] \
            $folder {*}[dict values $bindings]]
    } finally {
        file delete -force $folder
    }
}

# Figures of a scratch folder holding a spectrum and an amplifier's devices
proc vt::noise::figures_of {frequencies densities {devices ""}} {
    if {$devices eq ""} {
        set devices [amplifier]
    }
    in_folder {
        vt::noise::spectrum $folder $frequencies $densities
        vt::noise::details $folder $devices
        noise::figures $folder
    } [dict create frequencies $frequencies densities $densities devices $devices]
}

set grid [vt::noise::sweep 10 100e6 20]

# Floor and corner on spectra of known shape
test opamp_noise-1.1 {a 1/f slope that bends to white at 62 kHz has its corner at exactly 31 kHz} -body {
    lassign [noise::corner $grid [vt::noise::bent $grid 1e-8 62e3]] floor where corner
    list [format %.6g $floor] [format %.6g $where] [format %.9g $corner]
} -result {1e-08 100000 31000}

test opamp_noise-1.2 {a floor of a tie is taken at its lowest frequency} -body {
    lassign [noise::corner $grid [vt::noise::bent $grid 1e-8 1e3]] floor where corner
    list [format %.6g $where] [format %.6g $corner]
} -result {100000 500}

foreach {name low high where} {
    deeper_high 0.9 0.8 5.01187e+06
    deeper_low 0.8 0.9 199526
} {
    test opamp_noise-1.3.$name "of dips of $low and $high at 200 kHz and 5 MHz the deeper one is the floor" -body {
        set densities [vt::noise::scaled $grid [vt::noise::bent $grid 1e-8 1e3] [list 2e5 $low 5e6 $high]]
        lassign [noise::corner $grid $densities] floor frequency corner
        list [format %.6g [expr {$floor / 1e-8}]] [format %.6g $frequency]
    } -result [list [expr {min($low, $high)}] $where]
}

foreach {name low high} {
    larger_low 3.0 1.5
    larger_high 1.5 3.0
} {
    test opamp_noise-1.4.$name "of bumps of $low at 100 Hz and $high at 10 kHz the corner is the one near 10 kHz" -body {
        set densities [vt::noise::scaled $grid [lrepeat [llength $grid] 1e-8] [list 100 $low 1e4 $high]]
        lassign [noise::corner $grid $densities] floor frequency corner
        set step [expr {10 ** 0.05}]
        set x [expr {log(sqrt(2) / $high) / log(1 / $high)}]
        format %.6g [expr {$corner / (1e4 * $step ** $x)}]
    } -result 1
}

foreach {factor expected} {1.4143 {} 1.4141 {refused: the density stays under sqrt(2) times its floor from 10 Hz up}} {
    test opamp_noise-1.5.$factor "a lone point $factor times the floor at 1 kHz [expr {$expected eq "" ? "is a corner" : "is refused"}]" -body {
        set densities [vt::noise::scaled $grid [lrepeat [llength $grid] 1e-8] [list 1e3 $factor]]
        set result [vt::noise::attempt noise::corner $::grid $densities]
        if {[string match refused* $result]} {
            return $result
        }
        expr {[lindex $result 2] > 1e3 && [lindex $result 2] < 1e3 * 10 ** 0.05}
    } -result [expr {$expected eq "" ? 1 : $expected}]
}

foreach {name frequency counted} {
    below_window 89125.1 0
    window_start 1e5 1
    window_end 1e7 1
    above_window 1.12202e7 0
} {
    test opamp_noise-1.6.$name "a dip at $frequency Hz [expr {$counted ? "sets" : "does not set"}] the floor" -body {
        set densities [vt::noise::scaled $grid [vt::noise::bent $grid 1e-8 1e3] [list $frequency 0.5]]
        lassign [noise::corner $grid $densities] floor
        expr {$floor < 0.9e-8}
    } -result $counted
}

test opamp_noise-1.7 {a spectrum with no point from 100 kHz to 10 MHz is refused} -body {
    set frequencies [vt::noise::sweep 10 1e4 20]
    vt::noise::attempt noise::corner $frequencies [lrepeat [llength $frequencies] 1e-8]
} -result {refused: no sweep point from 100000 to 10000000 Hz}

# Sweep bounds and density between points
foreach {name frequencies expected} [list \
    full $grid {} \
    start_10p1 [vt::noise::sweep 10.1 100e6 20] {refused: the sweep starts at 10.1 Hz, above 10 Hz} \
    end_89meg [vt::noise::sweep 10 89125093.8 20] {refused: the sweep ends at 89125093.81 Hz, below 100000000 Hz} \
    decade_20 [vt::noise::sweep 1 1e9 20] {} \
    decade_19 [vt::noise::sweep 10 100e6 19] {refused: the sweep steps from *, fewer than 20 points a decade}] {
    test opamp_noise-2.1.$name "a sweep [expr {$expected eq "" ? "passes" : "is refused"}]: $name" -body {
        vt::noise::attempt noise::check_sweep $frequencies
    } -match glob -result $expected
}

test opamp_noise-2.2 {the density at 10 MHz is the sweep point there, and between points a power law is exact} -body {
    set densities [lmap f $grid {expr {1e-8 * ($f / 1e6) ** -0.7}}]
    list [format %.9g [noise::at $grid $densities 1e7]] \
        [format %.9g [expr {[noise::at $grid $densities 3.3e6] / (1e-8 * 3.3 ** -0.7)}]]
} -result {1.99526231e-09 1}

test opamp_noise-2.3 {a frequency outside the sweep is refused} -body {
    vt::noise::attempt noise::at [lrange $grid 0 100] [lrepeat 101 1e-8] 1e7
} -result {refused: 10000000 Hz lies outside the sweep}

# spectrum.txt, good, garbled and missing
test opamp_noise-3.1 {the densities of spectrum.txt are the output noise over the transfer} -body {
    vt::noise::in_folder {
        vt::noise::spectrum $folder {10 100 1000} {4e-8 2e-8 1e-8} 2.5
        lassign [noise::read_spectrum [file join $folder spectrum.txt]] frequencies densities
        list [lmap f $frequencies {format %g $f}] [lmap d $densities {format %g $d}]
    }
} -result {{10 100 1000} {4e-08 2e-08 1e-08}}

foreach {name edit expected} {
    header {frequency onoise_spectrum transfer ac_frequency} {refused: spectrum.txt: the header is "frequency onoise_spectrum ac_frequency", not "frequency onoise_spectrum transfer ac_frequency"}
    word {1.0000000000e+02} {refused: spectrum.txt row 3: "1.0000000000e+0x" is not a finite number}
    nan {3.0000000000e-08} {refused: spectrum.txt row 3: "-nan" is not a finite number}
    short {3.0000000000e+00  1.0000000000e+02} {refused: spectrum.txt: row 3 holds 3 fields, not 4}
    scale {1.0000000000e+02 } {refused: spectrum.txt: row 3 has noise at 100 Hz and its transfer at 100.0000002 Hz}
    order {1.0000000000e+03} {refused: spectrum.txt: the frequency does not rise at row 4}
    negative {1.5000000000e-08} {refused: spectrum.txt: row 4 has a negative output noise of -1.5e-08}
    transfer {3.0000000000e+00  1.0000000000e+03} {refused: spectrum.txt: row 4 has no transfer from the pins}
} {
    test opamp_noise-3.2.$name "spectrum.txt with a garbled $name is refused" -body {
        vt::noise::in_folder {
            vt::noise::spectrum $folder {10 100 1000} {2e-8 1e-8 0.5e-8}
            set path [file join $folder spectrum.txt]
            set lines [split [string trimright [vt::test::slurp $path] \n] \n]
            switch $name {
                header {lset lines 0 [string map {transfer {}} [lindex $lines 0]]}
                word {lset lines 2 [string map {e+02 e+0x} [lindex $lines 2]]}
                nan {lset lines 2 [string map [list $edit -nan] [lindex $lines 2]]}
                short {lset lines 2 [string map [list $edit 1.0000000000e+02] [lindex $lines 2]]}
                scale {lset lines 2 [regsub { 1\.0000000000e\+02 $} [lindex $lines 2] { 1.000000002e+02 }]}
                order {lset lines 3 [string map [list $edit 1.0000000000e+02] [lindex $lines 3]]}
                negative {lset lines 3 [string map [list $edit -1.5000000000e-08] [lindex $lines 3]]}
                transfer {lset lines 3 [string map [list $edit "0.0000000000e+00  1.0000000000e+03"] [lindex $lines 3]]}
            }
            set channel [open $path w]
            puts $channel [join $lines \n]
            close $channel
            noise::read_spectrum $path
        } [dict create name $name edit $edit]
    } -result $expected
}

test opamp_noise-3.3 {a transfer column one part in 2e9 off its noise passes} -body {
    vt::noise::in_folder {
        vt::noise::spectrum $folder {10 100 1000} {2e-8 1e-8 0.5e-8}
        set path [file join $folder spectrum.txt]
        set text [string map {" 1.0000000000e+02 \n" " 1.0000000005e+02 \n"} [vt::test::slurp $path]]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        llength [lindex [noise::read_spectrum $path] 0]
    }
} -result 3

test opamp_noise-3.4 {a spectrum.txt of one row is refused} -body {
    vt::noise::in_folder {
        vt::noise::spectrum $folder {10} {2e-8}
        noise::read_spectrum [file join $folder spectrum.txt]
    }
} -result {refused: spectrum.txt: fewer than two rows of numbers}

test opamp_noise-3.5 {a missing spectrum.txt is refused} -body {
    vt::noise::in_folder {
        noise::read_spectrum [file join $folder spectrum.txt]
    }
} -match glob -result {refused: no spectrum.txt in *}

# details.txt and the shares
test opamp_noise-4.1 {the shares of the amplifier's devices, at the pins in nV/rtHz} -body {
    vt::noise::in_folder {
        vt::noise::details $folder [vt::noise::amplifier]
        lassign [noise::shares [noise::read_details [file join $folder details.txt]]] shares amplifier
        list [dict map {name value} $shares {format %.4f [expr {$value * 1e9}]}] \
            [format %.4f [expr {$amplifier * 1e9}]]
    }
} -result {{r_share_nv 13.8644 rl_share_nv 0.1886 share_m1m2_nv 8.0000 share_m3m4_nv 6.0000 share_rz_nv 0.0000} 10.0000}

test opamp_noise-4.2 {a generator is told from its device by the name that it extends} -body {
    lsort [dict keys [noise::devices {
        onoise.m.x1.m1 1 onoise.m.x1.m1.id 1 onoise.m.x1.m1.1overf 0
        onoise_r.x1.x0.rbody 1 onoise_r.x1.x0.rbody_thermal 1
        onoise_r7 1 onoise_r7_thermal 1 onoise_r7_1overf 0
        onoise_spectrum 2 inoise_spectrum 1 frequency 1e7 transfer 3
    }]]
} -result {onoise.m.x1.m1 onoise_r.x1.x0.rbody onoise_r7}

foreach {name key expected} {
    pair onoise.m.xdut.xm1m2.xa1.msky130_fd_pr__pfet_g5v0d10v5 share_m1m2_nv
    array onoise_r.xdut.xrz.xra1.x0.rbody share_rz_nv
    flat onoise_r.xdut.rnp share_rnp_nv
    feedback onoise_r2n r_share_nv
    load onoise_rlp rl_share_nv
    unknown onoise_r9 {refused: onoise_r9 is neither in the op-amp nor a testbench resistor}
    garbled onoise.m.xdut.x-bad.m1 {refused: onoise.m.xdut.x-bad.m1: the instance name -bad can't name a figure}
    other inoise_spectrum {refused: inoise_spectrum is no device noise name}
} {
    test opamp_noise-4.3.$name "the $name device $key goes to [lindex $expected end]" -body {
        vt::noise::attempt noise::group $key
    } -result $expected
}

foreach {name factor expected} {
    over_0p09 1.0009 {}
    over_0p11 1.0011 {refused: the devices add up to *}
    under_0p11 0.9989 {refused: the devices add up to *}
} {
    test opamp_noise-4.4.$name "devices that add up to $factor times the total power [expr {$expected eq "" ? "pass" : "are refused"}]" -body {
        vt::noise::in_folder {
            vt::noise::details $folder [vt::noise::amplifier]
            set path [file join $folder details.txt]
            set values [noise::read_details $path]
            dict set values onoise_spectrum [expr {[dict get $values onoise_spectrum] / sqrt($factor)}]
            dict size [lindex [noise::shares $values] 0]
        } [dict create factor $factor]
    } -match glob -result [expr {$expected eq "" ? 5 : $expected}]
}

foreach {name edit expected} {
    negative {onoise.m.xdut.xm1m2.xa1.msky130_fd_pr__pfet_g5v0d10v5.id = -1} {refused: onoise.m.xdut.xm1m2.xa1.msky130_fd_pr__pfet_g5v0d10v5.id is negative (-1 V/rtHz)}
    nan {onoise_r1p = -nan} {refused: details.txt onoise_r1p: "-nan" is not a finite number}
    garbled {onoise_r1p 2.4e-8} {refused: details.txt: line * is not "name = number": onoise_r1p 2.4e-8}
    frequency {frequency = 1.000002e7} {refused: the devices' noise is listed at 10000020 Hz, not 10000000 Hz}
    transfer {transfer = 0} {refused: no transfer from the pins at 10000000 Hz}
} {
    test opamp_noise-4.5.$name "details.txt with a $name line is refused" -body {
        vt::noise::in_folder {
            vt::noise::details $folder [vt::noise::amplifier]
            set path [file join $folder details.txt]
            set key [lindex $edit 0]
            set lines {}
            foreach line [split [string trimright [vt::test::slurp $path] \n] \n] {
                lappend lines [expr {[lindex $line 0] eq $key ? $edit : $line}]
            }
            set channel [open $path w]
            puts $channel [join $lines \n]
            close $channel
            noise::shares [noise::read_details $path]
        } [dict create edit $edit]
    } -match glob -result $expected
}

test opamp_noise-4.5.near {details.txt listed 5e-7 above 10 MHz is taken as 10 MHz} -body {
    vt::noise::in_folder {
        vt::noise::details $folder [vt::noise::amplifier] 3.0 1.0000005e7
        dict size [lindex [noise::shares [noise::read_details [file join $folder details.txt]]] 0]
    }
} -result 5

foreach key {frequency transfer onoise_spectrum} {
    test opamp_noise-4.6.$key "details.txt without $key is refused" -body {
        vt::noise::in_folder {
            vt::noise::details $folder [vt::noise::amplifier]
            set path [file join $folder details.txt]
            set lines [lsearch -all -inline -not -glob [split [vt::test::slurp $path] \n] "$key = *"]
            set channel [open $path w]
            puts $channel [join $lines \n]
            close $channel
            noise::read_details $path
        } [dict create key $key]
    } -result "refused: details.txt: no $key"
}

test opamp_noise-4.7 {a missing details.txt is refused} -body {
    vt::noise::in_folder {
        noise::read_details [file join $folder details.txt]
    }
} -match glob -result {refused: no details.txt in *}

# Shares against vn_nv
foreach {scale expected} {
    0.79 {refused: the op-amp's shares add up to 0.790 times vn_nv, outside 0.8 to 1.2}
    0.81 0.81
    1.19 1.19
    1.21 {refused: the op-amp's shares add up to 1.210 times vn_nv, outside 0.8 to 1.2}
} {
    test opamp_noise-5.1.$scale "shares of $scale times vn_nv [expr {[string is double $expected] ? "pass" : "are refused"}]" -body {
        set result [vt::noise::figures_of $grid [vt::noise::bent $grid 1e-8 62e3] [vt::noise::amplifier $scale]]
        if {[string match refused* $result]} {
            return $result
        }
        format %.4g [dict get $result shares_ratio]
    } -result $expected
}

test opamp_noise-5.2 {the figures of a run folder, in order and in their units} -body {
    set result [vt::noise::figures_of $grid [vt::noise::bent $grid 1e-8 62e3]]
    list [dict keys $result] [dict map {name value} $result {format %.6g $value}]
} -result [list {vn_nv corner_khz floor_nv floor_khz r_share_nv rl_share_nv share_m1m2_nv share_m3m4_nv share_rz_nv shares_ratio} \
    {vn_nv 10 corner_khz 31 floor_nv 10 floor_khz 100 r_share_nv 13.8644 rl_share_nv 0.188562 share_m1m2_nv 8 share_m3m4_nv 6 share_rz_nv 0 shares_ratio 1}]

# The script as signoff runs it
proc vt::noise::script {folder args} {
    set env [expr {$folder eq "" ? {} : [list SIGNOFF_DIR $folder]}]
    vt::test::without_env SIGNOFF_DIR {
        vt::test::with_env $env {
            vt::test::run [info nameofexecutable] $::script {*}$args
        }
    }
}

test opamp_noise-6.1 {run on a good folder, the script prints each figure as name = number} -body {
    vt::noise::in_folder {
        vt::noise::spectrum $folder $::grid [vt::noise::bent $::grid 1e-8 62e3]
        vt::noise::details $folder [vt::noise::amplifier]
        set result [vt::noise::script $folder]
        list [dict get $result status] [lsearch -all -inline -regexp [split [dict get $result stdout] \n] {^vn_nv = |^corner_khz = }]
    }
} -result {0 {{vn_nv = 10} {corner_khz = 31}}}

test opamp_noise-6.2 {run on a folder without spectrum.txt, the script prints an Error line and exits with 1} -body {
    vt::noise::in_folder {
        set result [vt::noise::script $folder]
        list [dict get $result status] [regexp -line {^Error: opamp noise: no spectrum.txt in } [dict get $result stdout]] \
            [regexp -line { = } [dict get $result stdout]]
    }
} -result {1 1 0}

test opamp_noise-6.3 {run with no folder and no SIGNOFF_DIR, the script refuses} -body {
    set result [vt::noise::script ""]
    list [dict get $result status] [string trim [dict get $result stdout]]
} -result {1 {Error: opamp noise: give the run folder, or run under signoff with SIGNOFF_DIR set}}

test opamp_noise-6.4 {a folder given on the command line is read in place of SIGNOFF_DIR} -body {
    vt::noise::in_folder {
        vt::noise::spectrum $folder $::grid [vt::noise::bent $::grid 1e-8 62e3]
        vt::noise::details $folder [vt::noise::amplifier]
        set result [vt::noise::script "" $folder]
        list [dict get $result status] [regexp -line {^shares_ratio = 1$} [dict get $result stdout]]
    }
} -result {0 1}

# The deck and script on behavioural op-amps
proc vt::noise::case {name} {
    variable runs
    if {![dict exists $runs $name]} {
        set path [file join $::cases $name.spice]
        if {![file isfile $path]} {
            error "case: no $path"
        }
        puts "opamp_noise.test: running noise on $name"
        dict set runs $name [vt::bench::run noise [vt::test::slurp $path] -post $::script]
    }
    return [dict get $runs $name]
}

# Input noise of a side with rn, its corner fc and the bench's 10 MHz (V/rtHz)
proc vt::noise::side {rn fc {f 1e7}} {
    variable four_kt
    return [expr {sqrt($four_kt * $rn * (1 + $fc / $f))}]
}

test opamp_noise-7.1 {flicker A: vn_nv, the shares of both sides and of R1 and R2 match the closed form within 0.1 %} -body {
    set result [vt::noise::case flicker_a]
    set side [expr {[vt::noise::side 1e3 3e4] * 1e9}]
    set resistors [expr {sqrt(2 * $vt::noise::four_kt * 2e4 / 3) * 1e9}]
    puts [format "opamp_noise.test: flicker_a vn_nv %s (closed form %.5f), r_share_nv %s (closed form %.5f)" \
        [vt::bench::figure $result vn_nv] [expr {sqrt(2) * $side}] \
        [vt::bench::figure $result r_share_nv] $resistors]
    list [vt::bench::near [vt::bench::figure $result vn_nv] [expr {sqrt(2) * $side}] 1e-3] \
        [vt::bench::near [vt::bench::figure $result share_rnp_nv] $side 1e-3] \
        [vt::bench::near [vt::bench::figure $result share_rnn_nv] $side 1e-3] \
        [vt::bench::near [vt::bench::figure $result r_share_nv] $resistors 1e-3] \
        [expr {[vt::bench::figure $result rl_share_nv] < 1e-6}] \
        [vt::bench::near [vt::bench::figure $result shares_ratio] 1.0 1e-4]
} -result {1 1 1 1 1 1}

test opamp_noise-7.2 {flicker A: the corner is fc / (1 + 2 fc / 10 MHz) within 1 %, on a floor at 10 MHz} -body {
    set result [vt::noise::case flicker_a]
    set expected [expr {3e4 / (1 + 2 * 3e4 / 1e7) / 1e3}]
    puts "opamp_noise.test: flicker_a corner_khz [vt::bench::figure $result corner_khz] (closed form $expected)"
    list [vt::bench::near [vt::bench::figure $result corner_khz] $expected 0.01] \
        [vt::bench::figure $result floor_khz]
} -result {1 10000}

test opamp_noise-7.3 {flicker B: twice rn at INN gives its own share, the sum and a corner of 49.5 kHz within 1 %} -body {
    set result [vt::noise::case flicker_b]
    set p [vt::noise::side 1e3 3e4]
    set n [vt::noise::side 2e3 6e4]
    set corner [expr {5 * 3e4 / (3 + 10 * 3e4 / 1e7) / 1e3}]
    puts "opamp_noise.test: flicker_b corner_khz [vt::bench::figure $result corner_khz] (closed form $corner)"
    list [vt::bench::near [vt::bench::figure $result share_rnp_nv] [expr {$p * 1e9}] 1e-3] \
        [vt::bench::near [vt::bench::figure $result share_rnn_nv] [expr {$n * 1e9}] 1e-3] \
        [vt::bench::near [vt::bench::figure $result vn_nv] [expr {hypot($p, $n) * 1e9}] 1e-3] \
        [vt::bench::near [vt::bench::figure $result corner_khz] $corner 0.01]
} -result {1 1 1 1}

foreach {name message} {
    white {the density stays under sqrt(2) times its floor from * Hz up}
    negative_noise {details.txt onoise_r.xdut.rneg: "-nan" is not a finite number}
    no_op {no operating point}
    other_name {no spectrum.txt in *}
    cut_short {no spectrum.txt in *}
} {
    test opamp_noise-8.$name "noise on $name fails without figures" -body {
        lassign [vt::bench::outcome [vt::noise::case $name] "opamp noise" $vt::noise::figures] passed printed refusal
        list $passed $printed [string match $message $refusal]
    } -result {0 {} 1}
}

test opamp_noise-8.empty {noise on an empty netlist fails without figures} -body {
    set result [vt::bench::run noise "" -post $script]
    lrange [vt::bench::outcome $result "opamp noise" $vt::noise::figures] 0 1
} -result {0 {}}

test opamp_noise-8.missing {a case file that is missing is an error of the test, not a run} -body {
    vt::noise::case no_such_case
} -returnCodes error -match glob -result {case: no *no_such_case.spice}

cleanupTests
