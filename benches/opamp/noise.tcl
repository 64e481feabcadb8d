# Op-amp noise figures

namespace eval noise {
    # Frequencies (Hz)
    variable spot 10e6
    variable floor_low 100e3
    variable floor_high 10e6
    variable sweep_low 10
    variable sweep_high 100e6
    variable points_per_decade 20

    # Bounds of the shares' root-sum-square against vn_nv
    variable ratio_low 0.8
    variable ratio_high 1.2

    # Testbench resistors of each printed share
    variable testbench {r_share_nv {r1p r1n r2p r2n} rl_share_nv {rlp rln}}

    variable spectrum_columns {frequency onoise_spectrum transfer ac_frequency}
}

# Refuse the run with a message that main prints as an Error line
proc noise::fail {message} {
    return -code error -errorcode {NOISE REFUSED} $message
}

# A number as a message shows it
proc noise::plain {value} {
    return [format %.10g $value]
}

# A finite number, or a refusal that names where the text came from
proc noise::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

# Read a whole file of the run folder
proc noise::slurp {path} {
    if {![file isfile $path]} {
        fail "no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Frequencies and input-referred densities of spectrum.txt
#
# Each density is the output noise over the transfer of the same row. The
# AC sweep's own frequency column must match, so that a transfer is never
# taken at another frequency than its noise.
proc noise::read_spectrum {path} {
    variable spectrum_columns
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    set name [file tail $path]
    if {[lindex $rows 0] ne $spectrum_columns} {
        fail "$name: the header is \"[lindex $rows 0]\", not \"$spectrum_columns\""
    }
    set frequencies {}
    set densities {}
    set row 1
    foreach fields [lrange $rows 1 end] {
        incr row
        if {[llength $fields] != 4} {
            fail "$name: row $row holds [llength $fields] fields, not 4"
        }
        lassign [lmap field $fields {number $field "$name row $row"}] frequency onoise transfer check
        if {$frequency <= 0 || abs($check / $frequency - 1) > 1e-9} {
            fail "$name: row $row has noise at [plain $frequency] Hz and its transfer at [plain $check] Hz"
        }
        if {$onoise < 0} {
            fail "$name: row $row has a negative output noise of [plain $onoise]"
        }
        if {$transfer <= 0} {
            fail "$name: row $row has no transfer from the pins"
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            fail "$name: the frequency does not rise at row $row"
        }
        lappend frequencies $frequency
        lappend densities [expr {$onoise / $transfer}]
    }
    if {[llength $frequencies] < 2} {
        fail "$name: fewer than two rows of numbers"
    }
    return [list $frequencies $densities]
}

# Refuse a sweep that is too short or too coarse
proc noise::check_sweep {frequencies} {
    variable sweep_low
    variable sweep_high
    variable points_per_decade
    if {[lindex $frequencies 0] > $sweep_low * (1 + 1e-6)} {
        fail "the sweep starts at [plain [lindex $frequencies 0]] Hz, above [plain $sweep_low] Hz"
    }
    if {[lindex $frequencies end] < $sweep_high * (1 - 1e-6)} {
        fail "the sweep ends at [plain [lindex $frequencies end]] Hz, below [plain $sweep_high] Hz"
    }
    set widest [expr {10 ** (1.0 / $points_per_decade) * (1 + 1e-6)}]
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] {
        if {$high / $low > $widest} {
            fail "the sweep steps from [plain $low] to [plain $high] Hz, fewer than $points_per_decade points a decade"
        }
    }
}

# Density at a frequency inside the sweep, straight on log-log axes
proc noise::at {frequencies densities frequency} {
    set last [expr {[llength $frequencies] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set low [lindex $frequencies $i]
        set high [lindex $frequencies $i+1]
        if {$frequency >= $low * (1 - 1e-9) && $frequency <= $high * (1 + 1e-9)} {
            return [between $low [lindex $densities $i] $high [lindex $densities $i+1] $frequency]
        }
    }
    fail "[plain $frequency] Hz lies outside the sweep"
}

# Density between two sweep points, straight on log-log axes
proc noise::between {f1 d1 f2 d2 frequency} {
    if {$d1 <= 0 || $d2 <= 0} {
        fail "a density of zero between [plain $f1] and [plain $f2] Hz"
    }
    set x [expr {log($frequency / $f1) / log($f2 / $f1)}]
    return [expr {exp(log($d1) + $x * (log($d2) - log($d1)))}]
}

# White floor and 1/f corner
#
# The floor is the least density from floor_low to floor_high, the lowest
# frequency of a tie. The corner is where the density last falls through
# sqrt(2) times the floor below the floor's frequency, found on log-log
# axes between the two sweep points around it.
proc noise::corner {frequencies densities} {
    variable floor_low
    variable floor_high
    set index -1
    for {set i 0} {$i < [llength $frequencies]} {incr i} {
        set frequency [lindex $frequencies $i]
        if {$frequency < $floor_low * (1 - 1e-9) || $frequency > $floor_high * (1 + 1e-9)} {
            continue
        }
        if {$index < 0 || [lindex $densities $i] < [lindex $densities $index]} {
            set index $i
        }
    }
    if {$index < 0} {
        fail "no sweep point from [plain $floor_low] to [plain $floor_high] Hz"
    }
    set floor [lindex $densities $index]
    if {$floor <= 0} {
        fail "the noise floor is zero"
    }
    set level [expr {sqrt(2) * $floor}]
    for {set i [expr {$index - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $densities $i] > $level} {
            set f1 [lindex $frequencies $i]
            set d1 [lindex $densities $i]
            set f2 [lindex $frequencies $i+1]
            set d2 [lindex $densities $i+1]
            set x [expr {(log($level) - log($d1)) / (log($d2) - log($d1))}]
            set corner [expr {exp(log($f1) + $x * (log($f2) - log($f1)))}]
            return [list $floor [lindex $frequencies $index] $corner]
        }
    }
    fail "the density stays under sqrt(2) times its floor from [plain [lindex $frequencies 0]] Hz up"
}

# Values of details.txt, one "name = number" a line
proc noise::read_details {path} {
    set name [file tail $path]
    set values [dict create]
    set row 0
    foreach line [split [slurp $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> key text]} {
            fail "$name: line $row is not \"name = number\": $line"
        }
        dict set values $key [number $text "$name $key"]
    }
    foreach key {frequency transfer onoise_spectrum} {
        if {![dict exists $values $key]} {
            fail "$name: no $key"
        }
    }
    return $values
}

# Noise of each device, without the entries of its separate generators
#
# ngspice lists a device's total (onoise.m.x1.m1, onoise_r1) and then each
# of its generators under the same name with a suffix (onoise.m.x1.m1.id,
# onoise_r1_thermal), so a name that extends another one by a suffix is
# a generator.
proc noise::devices {values} {
    set entries [dict create]
    dict for {key value} $values {
        if {[regexp {^onoise[._]} $key] && $key ne "onoise_spectrum"} {
            if {$value < 0} {
                fail "$key is negative ([plain $value] V/rtHz)"
            }
            dict set entries $key $value
        }
    }
    set result [dict create]
    dict for {key value} $entries {
        set generator 0
        foreach position [regexp -all -indices -inline {[._]} $key] {
            set cut [lindex $position 0]
            if {[dict exists $entries [string range $key 0 $cut-1]]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            dict set result $key $value
        }
    }
    return $result
}

# Group of a device: an op-amp instance, a testbench share, or a refusal
proc noise::group {key} {
    variable testbench
    if {![regexp {^onoise[._][a-z]\.(.+)$} $key -> path] && ![regexp {^onoise_(.+)$} $key -> path]} {
        fail "$key is no device noise name"
    }
    set parts [split $path .]
    if {[lindex $parts 0] eq "xdut" && [llength $parts] > 1} {
        set instance [lindex $parts 1]
        regsub {^x} $instance {} instance
        if {![regexp {^\w+$} $instance]} {
            fail "$key: the instance name $instance can't name a figure"
        }
        return share_${instance}_nv
    }
    dict for {share resistors} $testbench {
        if {$path in $resistors} {
            return $share
        }
    }
    fail "$key is neither in the op-amp nor a testbench resistor"
}

# Shares at the pins in V/rtHz, and the op-amp devices' root-sum-square
#
# The devices must add up, as powers, to ngspice's own total within
# 0.1 %, so that a generator taken for a device, or a device missed,
# shows.
proc noise::shares {values} {
    variable spot
    variable testbench
    set frequency [dict get $values frequency]
    if {abs($frequency / $spot - 1) > 1e-6} {
        fail "the devices' noise is listed at [plain $frequency] Hz, not [plain $spot] Hz"
    }
    set transfer [dict get $values transfer]
    if {$transfer <= 0} {
        fail "no transfer from the pins at [plain $spot] Hz"
    }
    set powers [dict create]
    dict for {share resistors} $testbench {
        dict set powers $share 0.0
    }
    set sum 0.0
    set amplifier 0.0
    dict for {key value} [devices $values] {
        set share [group $key]
        set power [expr {$value * $value}]
        if {![dict exists $powers $share]} {
            dict set powers $share 0.0
        }
        dict set powers $share [expr {[dict get $powers $share] + $power}]
        set sum [expr {$sum + $power}]
        if {![dict exists $testbench $share]} {
            set amplifier [expr {$amplifier + $power}]
        }
    }
    set total [expr {[dict get $values onoise_spectrum] ** 2}]
    if {$total <= 0 || abs($sum / $total - 1) > 1e-3} {
        fail "the devices add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz, ngspice's total is\
            [format %.4g [dict get $values onoise_spectrum]] V/rtHz"
    }
    set result [dict create]
    foreach share [lsort [dict keys $powers]] {
        dict set result $share [expr {sqrt([dict get $powers $share]) / $transfer}]
    }
    return [list $result [expr {sqrt($amplifier) / $transfer}]]
}

# Every figure of a run folder, in the order printed
proc noise::figures {folder} {
    variable spot
    variable ratio_low
    variable ratio_high
    lassign [read_spectrum [file join $folder spectrum.txt]] frequencies densities
    check_sweep $frequencies
    set vn [at $frequencies $densities $spot]
    lassign [corner $frequencies $densities] floor floor_frequency corner
    lassign [shares [read_details [file join $folder details.txt]]] shares amplifier
    set ratio [expr {$amplifier / $vn}]
    if {$ratio < $ratio_low || $ratio > $ratio_high} {
        fail "the op-amp's shares add up to [format %.3f $ratio] times vn_nv, outside $ratio_low to $ratio_high"
    }
    set result [list vn_nv [expr {$vn * 1e9}] corner_khz [expr {$corner / 1e3}] \
        floor_nv [expr {$floor * 1e9}] floor_khz [expr {$floor_frequency / 1e3}]]
    dict for {share value} $shares {
        lappend result $share [expr {$value * 1e9}]
    }
    lappend result shares_ratio $ratio
    return $result
}

# Print the figures of a run folder, or an Error line and exit code 1
proc noise::main {folder} {
    puts "opamp noise: reading $folder"
    if {[catch {figures $folder} result options]} {
        if {[dict get $options -errorcode] ne {NOISE REFUSED}} {
            return -options $options $result
        }
        puts "Error: opamp noise: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        noise::main [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        noise::main $env(SIGNOFF_DIR)
    } else {
        puts "Error: opamp noise: give the run folder, or run under signoff with SIGNOFF_DIR set"
        exit 1
    }
}
