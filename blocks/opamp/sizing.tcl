# Op-amp sizing

namespace eval sizing {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $folder]]

    # Test circuit
    variable r1 10e3
    variable r2 20e3
    variable rload 5e3
    variable cload 8e-12
    variable vcm 1.2
    variable iref 8e-6

    # Budget of the architecture's sizing table
    variable budget {
        first_stage_db 43 second_stage_db 19 gain_db 62 unity_mhz 6
        load_gm_ratio 0.4 pair_area 150 load_area 100 offset_mv 1.6
        idd_ma 1.8 pm_low 63 pm_high 67 pm_every 50
        bandwidth_mhz 5 fault_margin 0.2
    }

    # Starting overdrive of every device (V)
    variable start_vov 0.2

    # Targets that move the signal devices off the starting overdrive
    #
    # The pair's gm is set a little above 450 uS to hold the first-stage
    # gain at ss and 100 C, which the shorter loads would otherwise lose.
    variable pair_gm 470e-6
    variable driver_gm 4e-3
    variable load_vov 0.4

    # Channel lengths of the pair and the loads (um)
    #
    # The loads stay shorter than the tail. With the first-stage CMFB
    # broken, the input common mode moves the tail current through the
    # output conductance of M0, and that current returns to the outputs
    # through R2 as positive feedback. Its gain stays well under 1 only
    # while M0's output conductance is below that of the two loads together.
    variable pair_length 1.5
    variable load_length 5

    # Devices whose sizes follow from ratios, not from a target
    #
    # Lengths follow the device each one biases or matches, and the
    # counts set the mirror ratios in units of two fingers.
    variable fixed {
        cmfb1_mirror {mirror p 4 1 9:8 1}
        cmfb2_pair   {pair p 10 1 8 1}
        cmfb2_mirror {mirror n 2 1 2:4 1}
        sources      {mirror p 10 1 2:16:16 1}
        sense_res    {resarray 0.35 46 2:2}
    }

    # Tail mirror units: MB3 diode, M0, M19
    #
    # M0 is long for a low output conductance (see the lengths above), and
    # M19 gives the second-stage CMFB pair all the current that its balance
    # allows, which leaves MB4 at one unit.
    variable tail_units {2 16 14}
    variable tail_finger {12 8}

    # The tail is folded into 4 rows to fit the floorplan's width. Its
    # rows are point-symmetric, so every device needs an even unit count.
    variable tail_rows 4

    # Bias mirror: MB1 diode of IREF, MB2 into MB3, MB4 into CMFB2
    variable bias_finger {1 2}
    variable bias_units {8 10}

    # Kit passives at tt: MIM area and perimeter capacitance (F/um2, F/um),
    # res_high_po body per um of length and both ends together (Ohm)
    #
    # The resistor values are fitted to ngspice operating points at 0.1 V
    # and 27 C of two lengths of each width (5.73 um at 8 and 16 um, 0.35 um
    # at 20 and 46 um). The corner factors are the ratios of a 10 um MIM
    # unit and a 5.73 by 16 um segment at each corner's cap and res setting
    # to their tt values, read off the same runs.
    variable mim_area 2.0e-15
    variable mim_perimeter 0.19e-15
    variable poly {5.73 {56.64 72.8} 0.35 {995.0 963.0}}
    variable cap_factor {tt 1.0 ss 1.136 ff 0.873}

    # Gate-drain overlap of the kit models, cgdo at a multiplier of 1 (F/um)
    variable overlap {nfet 0.30674e-15 pfet 0.19771e-15}
    variable res_factor {tt 1.0 ss 1.135 ff 0.855}

    # Margin that the half circuit reads above the ac bench (degrees)
    #
    # The half circuit keeps only the overlap part of each gate-drain
    # capacitance, and its phase falls behind the ac bench's from a few
    # MHz up. At the first sizes it gave 64.7 degrees at tt where the ac
    # bench gave 59.7, so the Miller capacitor is chosen on the margin less
    # this amount. The printed margins are the model's own.
    variable pm_model_error 5.0

    # Miller capacitor candidates: unit sides (um) and units a side
    variable miller_sides {6 7 8 8.5 9 9.5 10 10.5 11 12}
    variable miller_counts {4 8 12 16}

    # Zero resistor: 5.73 um segments, lengths in steps of 2 um, two in series
    variable zero_width 5.73
    variable zero_segments 2

    # Frequency grid of the loop (Hz)
    variable f_low 10.0
    variable f_high 1e9
    variable points_per_decade 50

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable notes {}
}

# Stop with a message
proc sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

# Print a line at once
proc sizing::say {message} {
    puts $message
    flush stdout
}

# Record a note once
proc sizing::note {message} {
    variable notes
    if {$message ni $notes} {
        lappend notes $message
    }
}

# Load the device tables and their lookup
proc sizing::load_devices {path} {
    variable folder
    if {![file isfile $path]} {
        fail "no device table $path (run make devices)"
    }
    namespace delete ::devices
    uplevel #0 [list source [file join $folder devices_lookup.tcl]]
    if {[catch {uplevel #0 [list source $path]} message]} {
        fail "device table $path does not load: $message"
    }
    foreach name {sweep mismatch flicker corners} {
        if {![info exists ::devices::$name]} {
            fail "device table $path has no $name"
        }
    }
    foreach name {pair load driver} {
        if {![dict exists $::devices::mismatch $name]} {
            fail "device table $path has no mismatch entry $name"
        }
    }
}
namespace eval ::devices {}

# Kit model name of a kind letter
proc sizing::model {letter} {
    return [dict get {n nfet p pfet} $letter]
}

# Tabulated VDS of one kind, length and corner, ascending
proc sizing::drains {kind length corner} {
    return [lsort -real [dict keys [devices::drains $kind $length $corner]]]
}

# VDS held inside the tabulated range
proc sizing::clamp {kind length corner vds} {
    set points [drains $kind $length $corner]
    return [expr {min(max($vds, [lindex $points 0]), [lindex $points end])}]
}

# One column at any VDS, linear beyond the tabulated drains
#
# Above the highest tabulated VDS the value is extended along the slope of
# the two highest points, and below the lowest it is held.
proc sizing::column {kind length corner vds vov column} {
    set points [drains $kind $length $corner]
    set last [lindex $points end]
    set before [lindex $points end-1]
    if {$vds > $last} {
        set high [devices::at $kind $length $corner $last $vov $column]
        set low [devices::at $kind $length $corner $before $vov $column]
        note "VDS above $last V is extended along the $before to $last V slope"
        return [expr {$high + ($vds - $last) * ($high - $low) / ($last - $before)}]
    }
    if {$vds < [lindex $points 0]} {
        note "VDS below [lindex $points 0] V is read at [lindex $points 0] V"
        set vds [lindex $points 0]
    }
    return [devices::at $kind $length $corner $vds $vov $column]
}

# Current density at a given VGS and VDS
#
# Mirrored devices share VGS, not overdrive, and the threshold falls with
# VDS, so a mirror ratio is read at equal VGS.
proc sizing::id_w_at_vgs {kind length corner vds vgs} {
    set clamped [clamp $kind $length $corner $vds]
    set shift [expr {[column $kind $length $corner $vds 0.2 vgs] - [devices::at $kind $length $corner $clamped 0.2 vgs]}]
    set vov [devices::vov_for $kind $length $corner $clamped vgs [expr {$vgs - $shift}]]
    return [column $kind $length $corner $vds $vov id_w]
}

# Operating point of a device of total width W carrying ID at VDS
proc sizing::op {kind length corner vds id width} {
    set clamped [clamp $kind $length $corner $vds]
    set vov [devices::vov_for $kind $length $corner $clamped id_w [expr {$id / $width}]]
    set gm [expr {[column $kind $length $corner $vds $vov gm_id] * $id}]
    set gds [expr {[column $kind $length $corner $vds $vov gds_id] * $id}]
    set cgg [expr {[column $kind $length $corner $vds $vov cgg_w] * $width}]
    set vgs [column $kind $length $corner $vds $vov vgs]
    set gamma [devices::at $kind $length $corner 1.2 $vov gamma]
    return [dict create vov $vov gm $gm gds $gds cgg $cgg vgs $vgs gamma $gamma id $id \
        width $width length $length kind $kind]
}

# Total width, length and finger count of a MOS entry
proc sizing::geometry {spec {unit ""}} {
    lassign $spec primitive letter w l count
    if {$primitive eq "pair"} {
        return [list [model $letter] [expr {$w * $count}] $l $count]
    }
    set units [split $count :]
    if {$unit eq ""} {
        fail "mirror $spec needs a unit"
    }
    set fingers [expr {2 * [lindex $units $unit]}]
    return [list [model $letter] [expr {$w * $fingers}] $l $fingers]
}

# Operating point of one entry (or one mirror unit)
proc sizing::device {sizes entry corner vds id {unit ""}} {
    lassign [geometry [dict get $sizes $entry] $unit] kind width length
    return [op $kind $length $corner $vds $id $width]
}

# Mirror units of an entry as a list
proc sizing::units {sizes entry} {
    return [split [lindex [dict get $sizes $entry] 4] :]
}

# MIM unit capacitance of side S (F)
proc sizing::mim {side} {
    variable mim_area
    variable mim_perimeter
    return [expr {$mim_area * $side * $side + $mim_perimeter * 4 * $side}]
}

# Capacitance a side of a capacitor entry (F)
proc sizing::capacitance {spec} {
    lassign $spec primitive side counts
    return [expr {[lindex [split $counts :] 0] * [mim $side]}]
}

# Resistance a side of a resistor entry (Ohm)
proc sizing::resistance {spec} {
    variable poly
    lassign $spec primitive width length counts
    set key [format %g $width]
    if {![dict exists $poly $key]} {
        fail "no res_high_po data for width $width um"
    }
    lassign [dict get $poly $key] body ends
    return [expr {[lindex [split $counts :] 0] * ($body * $length + $ends)}]
}

# Complex arithmetic on {re im}
proc sizing::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}
proc sizing::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}
proc sizing::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc sizing::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0} {
        fail "singular small-signal matrix"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc sizing::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}
proc sizing::carg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

# Solve a complex linear system by Gaussian elimination with pivoting
proc sizing::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs [lindex $matrix $i $k]] > [cabs [lindex $matrix $best $k]]} {
                set best $i
            }
        }
        if {[cabs [lindex $matrix $best $k]] == 0} {
            fail "singular small-signal matrix"
        }
        if {$best != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $best]
            lset matrix $best $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $best]
            lset vector $best $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [csub [lindex $vector $i] [cmul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $n {0 0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}

# Differential half circuit at one frequency
#
# Nodes are X (first-stage output), Z (between Rz and Cc), O (output) and
# G (op-amp input). R2 returns the opposite output, which is -O in the
# half circuit. With closed = 0 the gate of M1 is driven by a unit test
# voltage and G is the loop's return; with closed = 1 the gate is G and a
# unit source drives R1.
proc sizing::half {model f closed} {
    dict with model {}
    set w [expr {2 * acos(-1) * $f}]
    set yx [list $gx [expr {$w * $c1}]]
    set yo [list [expr {$go + $gs}] [expr {$w * ($c2)}]]
    set ycc [list 0 [expr {$w * $cc}]]
    set yz [list [expr {1.0 / $rz}] 0]
    set yg [list [expr {1.0 / $r1 + 1.0 / $r2}] [expr {$w * ($cin - $cgd1)}]]
    set y2 [list [expr {1.0 / $r2}] 0]
    set y15 [list 0 [expr {$w * $cgd1}]]
    set y55 [list 0 [expr {$w * $cgd5}]]
    set zero {0 0}
    set gm1c [list $gm1 0]
    set gm5c [list $gm5 0]

    # Rows are the currents leaving X, Z, O and G
    #
    # Cgd1 joins the gate of M1 to X. In the open loop the gate is the test
    # source, and the return node G carries a copy of the gate's load.
    set gate [expr {$closed ? [csub $gm1c $y15] : $zero}]
    set matrix [list \
        [list [cadd [cadd [cadd $yx $yz] $y15] $y55] [csub $zero $yz] [csub $zero $y55] $gate] \
        [list [csub $zero $yz] [cadd $yz $ycc] [csub $zero $ycc] $zero] \
        [list [csub $gm5c $y55] [csub $zero $ycc] [cadd [cadd [cadd $yo $ycc] $y2] $y55] $y2] \
        [list [csub $zero $y15] $zero $y2 [cadd $yg $y15]]]
    if {$closed} {
        set vector [list $zero $zero $zero [list [expr {1.0 / $r1}] 0]]
    } else {
        set vector [list [csub $y15 $gm1c] $zero $zero $zero]
    }
    return [solve $matrix $vector]
}

# Loop gain, the return ratio at the gate of M1
proc sizing::loop {model f} {
    lassign [half $model $f 0] x z o g
    return [csub {0 0} $g]
}

# Frequencies of the grid
proc sizing::grid {} {
    variable f_low
    variable f_high
    variable points_per_decade
    set count [expr {int(round(log10($f_high / $f_low) * $points_per_decade))}]
    set list {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend list [expr {$f_low * pow(10.0, double($i) / $points_per_decade)}]
    }
    return $list
}

# Loop figures: DC gain, crossing, margin and closed-loop bandwidth
proc sizing::response {model} {
    dict with model {}
    set previous {}
    set unwrapped 0
    set crossings {}
    foreach f [grid] {
        set value [loop $model $f]
        set magnitude [cabs $value]
        set phase [carg $value]
        if {$previous eq ""} {
            set unwrapped $phase
            set dc $magnitude
        } else {
            lassign $previous fp mp pp
            set step [expr {$phase - $pp}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set unwrapped [expr {$pp + $step}]
            if {($mp - 1.0) * ($magnitude - 1.0) <= 0 && $mp != $magnitude} {
                set t [expr {log($mp) / (log($mp) - log($magnitude))}]
                set fc [expr {$fp * pow($f / $fp, $t)}]
                set pc [expr {$pp + $t * ($unwrapped - $pp)}]
                lappend crossings [list $fc [expr {180.0 + $pc}]]
            }
        }
        set previous [list $f $magnitude $unwrapped]
    }
    if {![llength $crossings]} {
        fail "the loop never crosses 0 dB"
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]

    # Closed-loop bandwidth at 3 dB under the gain at the lowest frequency
    set grid [grid]
    set reference [cabs [lindex [half $model [lindex $grid 0] 1] 2]]
    set bandwidth {}
    set last {}
    foreach f $grid {
        set gain [cabs [lindex [half $model $f 1] 2]]
        if {$last ne "" && $gain < $reference / sqrt(2)} {
            lassign $last fl gl
            set target [expr {$reference / sqrt(2)}]
            set t [expr {log($gl / $target) / log($gl / $gain)}]
            set bandwidth [expr {$fl * pow($f / $fl, $t)}]
            break
        }
        set last [list $f $gain]
    }
    if {$bandwidth eq ""} {
        fail "the closed loop does not fall 3 dB below 1 GHz"
    }
    return [dict create dc $dc fc [lindex $worst 0] pm [lindex $worst 1] \
        crossings [llength $crossings] bw $bandwidth]
}

# Currents and operating points at one corner
proc sizing::bias {sizes corner} {
    variable iref
    variable vcm
    variable rload
    set settings [dict get $::devices::corners $corner]
    set vdd [dict get $settings vdd]

    # Reference and tail mirrors, at ideal ratios
    lassign [units $sizes bias] b1 b2 b4
    lassign [units $sizes tail] t3 t0 t19
    set i_mb2 [expr {$iref * $b2 / $b1}]
    set i_mb4 [expr {$iref * $b4 / $b1}]
    set i0 [expr {$i_mb2 * $t0 / $t3}]
    set i19 [expr {$i_mb2 * $t19 / $t3}]
    set i1 [expr {$i0 / 2.0}]

    # First-stage CMFB: M13, both halves, carries the load current scaled by width
    lassign [geometry [dict get $sizes loads]] kind w3 l3 f3
    lassign [geometry [dict get $sizes cmfb1_load]] kind w13 l13 f13
    set i13 [expr {$i1 * 2 * $w13 / $w3}]
    lassign [units $sizes cmfb1_mirror] u11 u12
    set i11 [expr {$i13 * $u11 / $u12}]
    set i9 [expr {$i11 / 2.0}]

    # Sense devices at VDD - VSG11, drivers at VOCM
    set m11 [device $sizes cmfb1_mirror $corner 1.2 $i11 0]
    set m11 [device $sizes cmfb1_mirror $corner [dict get $m11 vgs] $i11 0]
    set vds9 [expr {$vdd - [dict get $m11 vgs]}]
    set m9 [device $sizes cmfb1_sense $corner $vds9 $i9]
    lassign [geometry [dict get $sizes drivers]] kind w5 l5 f5
    set i5 [expr {[id_w_at_vgs nfet $l5 $corner $vcm [dict get $m9 vgs]] * $w5}]

    # Output sources and their diode M20
    set i7 [expr {$i5 + $vcm / $rload}]
    lassign [units $sizes sources] u20 u7
    set m7 [device $sizes sources $corner [expr {$vdd - $vcm}] $i7 1]
    set m20 [device $sizes sources $corner 1.2 [expr {$i7 * $u20 / $u7}] 0]
    set m20 [device $sizes sources $corner [dict get $m20 vgs] [expr {$i7 * $u20 / $u7}] 0]
    set lengthP [lindex [geometry [dict get $sizes sources] 0] 2]
    set ratio [expr {[id_w_at_vgs pfet $lengthP $corner [expr {$vdd - $vcm}] [dict get $m20 vgs]] \
        / [id_w_at_vgs pfet $lengthP $corner [dict get $m20 vgs] [dict get $m20 vgs]]}]
    set i20 [expr {$i7 * $u20 / $u7 / $ratio}]

    # Second-stage CMFB balance
    lassign [units $sizes cmfb2_mirror] u17 u18
    set i18 [expr {$i20 - $i_mb4}]
    set i15 [expr {$i18 * $u17 / $u18}]
    set i16 [expr {$i19 - $i15}]

    # Signal devices
    set m5 [device $sizes drivers $corner $vcm $i5]
    set vx [dict get $m9 vgs]
    set m3 [device $sizes loads $corner $vx $i1]
    set m1 [device $sizes input_pair $corner 1.2 $i1]
    set vtail [expr {$vcm + [dict get $m1 vgs]}]
    set m1 [device $sizes input_pair $corner [expr {$vtail - $vx}] $i1]
    set vtail [expr {$vcm + [dict get $m1 vgs]}]
    set m0 [device $sizes tail $corner [expr {$vdd - $vtail}] $i0 1]
    set m15 [device $sizes cmfb2_pair $corner 1.2 [expr {$i19 / 2.0}]]

    set idd [expr {$i_mb2 + $i0 + $i19 + $i11 + $i13 + $i20 + 2 * $i7}]
    return [dict create corner $corner vdd $vdd temp [dict get $settings temp] i0 $i0 i1 $i1 i5 $i5 \
        i7 $i7 i9 $i9 i11 $i11 i13 $i13 i19 $i19 i20 $i20 i_mb4 $i_mb4 i15 $i15 i16 $i16 \
        idd $idd vx $vx vtail $vtail m0 $m0 m1 $m1 m3 $m3 m5 $m5 m7 $m7 m9 $m9 m15 $m15]
}

# Small-signal model of the half circuit at one corner
proc sizing::model_of {sizes operating} {
    variable r1
    variable r2
    variable rload
    variable cload
    variable cap_factor
    variable res_factor
    dict with operating {}
    set kc [dict get $cap_factor $corner]
    set kr [dict get $res_factor $corner]
    set rs [expr {$kr * [resistance [dict get $sizes sense_res]]}]
    set gx [expr {[dict get $m1 gds] + [dict get $m3 gds]}]
    set go [expr {[dict get $m5 gds] + [dict get $m7 gds] + 1.0 / $rload}]
    variable overlap
    set cgd1 [expr {[dict get $overlap pfet] * [dict get $m1 width]}]
    set cgd5 [expr {[dict get $overlap nfet] * [dict get $m5 width]}]
    set c1 [expr {[dict get $m5 cgg] - $cgd5 + [dict get $m9 cgg]}]
    return [dict create gm1 [dict get $m1 gm] gm5 [dict get $m5 gm] gx $gx go $go \
        cgd1 $cgd1 cgd5 $cgd5 \
        gs [expr {1.0 / $rs}] c1 $c1 c2 $cload cin [dict get $m1 cgg] \
        cc [expr {$kc * [capacitance [dict get $sizes miller]]}] \
        rz [expr {$kr * [resistance [dict get $sizes zero]]}] \
        r1 $r1 r2 $r2 rs $rs]
}

# Every figure of one corner
proc sizing::figures {sizes corner} {
    variable r1
    variable r2
    variable rload
    set operating [bias $sizes $corner]
    set model [model_of $sizes $operating]
    set response [response $model]
    dict with model {}
    set a1 [expr {$gm1 / $gx}]
    set a2 [expr {$gm5 / ($go + $gs + 1.0 / ($r1 + $r2))}]
    set pi [expr {acos(-1)}]
    set poles [dict create \
        gbw [expr {$gm1 / (2 * $pi * $cc)}] \
        p2 [expr {$gm5 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}] \
        z [expr {1.0 / (2 * $pi * $cc * ($rz - 1.0 / $gm5))}] \
        p3 [expr {1.0 / (2 * $pi * $rz * $c1)}] \
        pin [expr {1.0 / (2 * $pi * $cin * $r1 * $r2 / ($r1 + $r2))}]]
    return [dict merge $operating $response $poles [dict create a1 $a1 a2 $a2 \
        gain_db [expr {20 * log10([dict get $response dc] * (1 + $r2 / $r1))}] model $model]]
}

# Width a device of length L would need for ID at Vov
proc sizing::width_at {kind length corner vds vov id} {
    return [expr {$id / [devices::at $kind $length $corner $vds $vov id_w]}]
}

# Finger width rounded to 0.5 um
proc sizing::finger {total fingers} {
    return [format %g [expr {max(0.5, round(2.0 * $total / $fingers) / 2.0)}]]
}

# Size the signal devices from their targets at tt
proc sizing::signal_devices {} {
    variable start_vov
    variable pair_gm
    variable driver_gm
    variable load_vov
    variable pair_length
    variable load_length
    variable iref
    variable vcm
    variable rload
    variable tail_units
    lassign $tail_units t3 t0 t19
    set i1 [expr {$iref * 10 / 8.0 * $t0 / $t3 / 2.0}]
    set i5 [expr {$driver_gm / 10.0}]

    say "start at Vov $start_vov V, tt"
    say [format "  %-12s %-5s %5s %8s %8s %10s" device kind L ID_uA gm/ID W_um]
    foreach {name kind length vds id} [list pair pfet $pair_length 1.3 $i1 load nfet $load_length 0.9 $i1 \
            driver nfet 1 1.2 $i5] {
        set gmid [devices::at $kind $length tt $vds $start_vov gm_id]
        say [format "  %-12s %-5s %5s %8.1f %8.2f %10.1f" $name $kind $length [expr {$id * 1e6}] \
            $gmid [width_at $kind $length tt $vds $start_vov $id]]
    }

    # Input pair on the gm target at ss and 100 C, 16 fingers a device
    set vov1 [devices::vov_for pfet $pair_length ss 1.3 gm_id [expr {$pair_gm / $i1}]]
    set w1 [width_at pfet $pair_length ss 1.3 $vov1 $i1]
    set pair [list pair p [finger $w1 16] $pair_length 16 2]

    # Loads at their overdrive, 8 fingers a device
    set w3 [width_at nfet $load_length tt 0.9 $load_vov $i1]
    set loads [list pair n [finger $w3 8] $load_length 8 2]

    # Drivers on the gm target at the current the CMFB sets, 64 fingers
    #
    # M13 carries the load current, M11 scales it to M9 and M10, and each
    # driver has 16 times the fingers of M9.
    variable fixed
    lassign [split [lindex [dict get $fixed cmfb1_mirror] 4] :] u11 u12
    set i5 [expr {$i1 * $u11 / double($u12) / 2.0 * 64 / 4}]
    set vov5 [devices::vov_for nfet 1 tt 1.2 gm_id [expr {$driver_gm / $i5}]]
    set w5 [width_at nfet 1 tt 1.2 $vov5 $i5]
    set drivers [list pair n [finger $w5 64] 1 64 2]

    # M13 matches the loads and M9, M10 match the drivers, finger for finger
    set cmfb1_load [list pair n [lindex $loads 2] $load_length 4 1]
    set cmfb1_sense [list pair n [lindex $drivers 2] 1 4 1]

    say "moved for the budget"
    say [format "  %-12s Vov %.3f V at ss for gm %.0f uS" pair $vov1 [expr {$pair_gm * 1e6}]]
    say [format "  %-12s Vov %.3f V for a low gm3/gm1" load $load_vov]
    say [format "  %-12s Vov %.3f V for gm %.2f mS at %.0f uA" driver $vov5 [expr {$driver_gm * 1e3}] [expr {$i5 * 1e6}]]
    return [dict create input_pair $pair loads $loads drivers $drivers \
        cmfb1_load $cmfb1_load cmfb1_sense $cmfb1_sense]
}

# Zero resistor near (1 + C2 / Cc) / gm5, which puts the zero on p2
proc sizing::zero_for {sizes} {
    variable cload
    variable zero_width
    variable zero_segments
    variable poly
    set operating [bias $sizes tt]
    set model [model_of $sizes $operating]
    set gm5 [dict get $model gm5]
    set cc [dict get $model cc]
    set target [expr {(1.0 + $cload / $cc) / $gm5}]
    lassign [dict get $poly $zero_width] body ends
    set length [expr {max(2.0, 2.0 * round(($target / $zero_segments - $ends) / $body / 2.0))}]
    return [list resarray $zero_width [format %g $length] $zero_segments:$zero_segments]
}

# Smallest Miller capacitor with 63 to 67 degrees at tt
proc sizing::choose_miller {sizes} {
    variable miller_sides
    variable miller_counts
    variable budget
    set candidates {}
    foreach count $miller_counts {
        foreach side $miller_sides {
            lappend candidates [list [expr {$count * [mim $side]}] $side $count]
        }
    }
    variable pm_model_error
    say "Miller capacitor search at tt, on the margin less $pm_model_error degrees"
    say [format "  %8s %6s %8s %8s %8s" Cc_pF units Rz_kOhm PM_deg fc_MHz]
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate value side count
        dict set sizes miller [list caparray $side $count:$count]
        dict set sizes zero [zero_for $sizes]
        set tt [figures $sizes tt]
        set pm [expr {[dict get $tt pm] - $pm_model_error}]
        say [format "  %8.3f %6s %8.3f %8.1f %8.2f" [expr {$value * 1e12}] "$count x $side" \
            [expr {[resistance [dict get $sizes zero]] / 1e3}] $pm [expr {[dict get $tt fc] / 1e6}]]
        if {$pm >= [dict get $budget pm_low] && $pm <= [dict get $budget pm_high]} {
            return $sizes
        }
    }
    fail "no Miller capacitor of the candidates gives [dict get $budget pm_low] to [dict get $budget pm_high] degrees at tt"
}

# MB4 units that balance the second-stage CMFB pair at tt
proc sizing::balance {sizes} {
    variable iref
    dict set sizes bias [list mirror n {*}[lrange [dict get $sizes bias] 2 3] 8:10:1 1]
    set operating [bias $sizes tt]
    set needed [expr {[dict get $operating i20] - [dict get $operating i19]}]
    variable bias_units
    set units [expr {max(1, int(round($needed / ($iref / [lindex $bias_units 0]))))}]
    dict set sizes bias [list mirror n {*}[lrange [dict get $sizes bias] 2 3] 8:10:$units 1]
    return $sizes
}

# Largest tail output whose closed-loop bandwidth misses the row by the margin
proc sizing::shrunk_tail {sizes} {
    variable budget
    lassign [units $sizes tail] t3 t0 t19
    set limit [expr {[dict get $budget bandwidth_mhz] * (1 - [dict get $budget fault_margin]) * 1e6}]
    say "shrunk tail: M0 units and the predicted closed-loop bandwidth (MHz)"

    # Step by two units in more than one row, where odd counts cannot be drawn
    set rows [lindex [dict get $sizes tail] 5]
    set step [expr {$rows > 1 ? 2 : 1}]
    for {set units [expr {$t0 - $step}]} {$units >= 1} {incr units -$step} {
        set copy $sizes
        dict set copy tail [list mirror p {*}[lrange [dict get $sizes tail] 2 3] $t3:$units:$t19 $rows]
        set widest 0
        set line [format "  %2d" $units]
        foreach corner {tt ss ff} {
            if {[catch {figures $copy $corner} result]} {
                append line [format " %6s %s" $corner failed]
                set widest inf
                continue
            }
            set bw [dict get $result bw]
            append line [format " %6s %6.2f" $corner [expr {$bw / 1e6}]]
            set widest [expr {max($widest, $bw)}]
        }
        say $line
        if {$widest <= $limit} {
            return $units
        }
    }
    fail "no tail size brings the bandwidth to [expr {$limit / 1e6}] MHz at every corner"
}

# Gate-voltage sigma of a pair entry, scaled by area to the device drawn
proc sizing::sigma {name device} {
    set entry [dict get $::devices::mismatch $name]
    set measured [expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry fingers]}]
    set drawn [expr {[dict get $device width] * [dict get $device length]}]
    if {abs($drawn / $measured - 1) > 1e-6} {
        note "the $name mismatch is scaled from [format %g $measured] um2 to [format %g $drawn] um2 by area"
    }
    return [expr {[dict get $entry sigma] * sqrt($measured / $drawn)}]
}

# Offset sigma and the share of each device at tt
proc sizing::offset {figures} {
    set gm1 [dict get $figures m1 gm]
    set gm3 [dict get $figures m3 gm]
    set shares [dict create \
        M1/M2 [sigma pair [dict get $figures m1]] \
        M3/M4 [expr {[sigma load [dict get $figures m3]] * $gm3 / $gm1}] \
        M5/M6 [expr {[sigma driver [dict get $figures m5]] / [dict get $figures a1]}]]
    set total 0
    dict for {name value} $shares {
        set total [expr {$total + $value * $value}]
    }
    return [list [expr {sqrt($total)}] $shares]
}

# Input-referred noise density at F and the share of each device
proc sizing::noise {figures f} {
    variable boltzmann
    variable r1
    variable r2
    set temp [expr {[dict get $figures temp] + 273.15}]
    set model [dict get $figures model]

    # First-stage gain at F from the loop's half circuit
    lassign [half $model $f 0] x
    set gain [cabs $x]
    set gm1 [dict get $figures m1 gm]
    set gm5 [dict get $figures m5 gm]
    set shares [dict create]
    foreach {name device referral} [list M1/M2 m1 1.0 M3/M4 m3 [expr {1.0 / $gm1}] \
            M5/M6 m5 [expr {1.0 / ($gm5 * $gain)}] M7/M8 m7 [expr {1.0 / ($gm5 * $gain)}]] {
        set d [dict get $figures $device]
        set thermal [expr {4 * $boltzmann * $temp * [dict get $d gamma] * [dict get $d gm]}]
        set area [expr {[dict get $d width] * [dict get $d length]}]
        set length [format %g [dict get $d length]]
        set kind [dict get $d kind]
        set flicker [expr {[dict get $::devices::flicker $kind $length [dict get $figures corner]] * 1e3 / $f / $area \
            * [dict get $d gm] ** 2}]
        if {$name eq "M1/M2"} {
            set density [expr {($thermal + $flicker) / [dict get $d gm] ** 2}]
        } else {
            set density [expr {($thermal + $flicker) * $referral ** 2}]
        }
        dict set shares $name [expr {sqrt(2 * $density)}]
    }
    set total 0
    dict for {name value} $shares {
        set total [expr {$total + $value * $value}]
    }
    set resistors [expr {sqrt(2 * 4 * $boltzmann * $temp * $r1 * $r2 / ($r1 + $r2))}]
    return [list [expr {sqrt($total)}] $shares $resistors]
}

# Print the budget table of every corner
proc sizing::report {sizes} {
    variable budget
    variable pm_model_error
    variable notes
    set table [dict create]
    foreach corner {tt ss ff} {
        dict set table $corner [figures $sizes $corner]
    }
    say "budget at each corner (tt 27 C 3.3 V, ss 100 C 3.0 V, ff 0 C 3.6 V)"
    set rows {
        {"I0 (uA)" i0 1e6 %8.1f} {"I5 (uA)" i5 1e6 %8.1f} {"I7 (uA)" i7 1e6 %8.1f}
        {"Vov M1 (V)" {m1 vov} 1 %8.3f} {"Vov M3 (V)" {m3 vov} 1 %8.3f} {"Vov M5 (V)" {m5 vov} 1 %8.3f}
        {"gm1 (uS)" {m1 gm} 1e6 %8.1f} {"gm3/gm1" ratio 1 %8.3f} {"gm5 (mS)" {m5 gm} 1e3 %8.3f}
        {"A1 (dB)" a1 dB %8.2f} {"A2 (dB)" a2 dB %8.2f} {"gain (dB)" gain_db 1 %8.2f}
        {"GBW (MHz)" gbw 1e-6 %8.2f} {"p2 (MHz)" p2 1e-6 %8.2f} {"z (MHz)" z 1e-6 %8.1f}
        {"p3 (MHz)" p3 1e-6 %8.1f} {"input pole (MHz)" pin 1e-6 %8.1f}
        {"loop fc (MHz)" fc 1e-6 %8.2f} {"PM (deg)" pm 1 %8.1f} {"bw (MHz)" bw 1e-6 %8.2f}
        {"V(TAIL) (V)" vtail 1 %8.3f} {"M0 VSD - Vov (V)" headroom 1 %8.3f}
        {"M1 VSD - Vov (V)" pair_room 1 %8.3f}
        {"out high (V)" high 1 %8.3f} {"out low (V)" low 1 %8.3f}
        {"CMFB2 I15/I16" balance 1 %8.3f} {"idd (mA)" idd 1e3 %8.3f}
    }
    foreach corner {tt ss ff} {
        set f [dict get $table $corner]
        dict set f ratio [expr {[dict get $f m3 gm] / [dict get $f m1 gm]}]
        dict set f headroom [expr {[dict get $f vdd] - [dict get $f vtail] - [dict get $f m0 vov]}]
        dict set f pair_room [expr {[dict get $f vtail] - [dict get $f vx] - [dict get $f m1 vov]}]
        dict set f high [expr {[dict get $f vdd] - max([dict get $f m7 vov], 0.1)}]
        dict set f low [expr {max([dict get $f m5 vov], 0.1)}]
        dict set f balance [expr {[dict get $f i15] / [dict get $f i16]}]
        dict set table $corner $f
    }
    say [format "  %-18s %8s %8s %8s" quantity tt ss ff]
    foreach row $rows {
        lassign $row label key scale fmt
        set line [format "  %-18s" $label]
        foreach corner {tt ss ff} {
            set value [dict get [dict get $table $corner] {*}$key]
            if {$scale eq "dB"} {
                set value [expr {20 * log10($value)}]
            } else {
                set value [expr {$value * $scale}]
            }
            append line [format " $fmt" $value]
        }
        say $line
    }

    # Budget verdicts
    set ss [dict get $table ss]
    set tt [dict get $table tt]
    set ff [dict get $table ff]
    set verdicts [list \
        "first stage at ss" [expr {20 * log10([dict get $ss a1])}] >= [dict get $budget first_stage_db] dB \
        "second stage at ss" [expr {20 * log10([dict get $ss a2])}] >= [dict get $budget second_stage_db] dB \
        "gain at the worst corner" [tcl::mathfunc::min {*}[lmap c {tt ss ff} {dict get $table $c gain_db}]] >= [dict get $budget gain_db] dB \
        "loop fc at the worst corner" [expr {[tcl::mathfunc::min {*}[lmap c {tt ss ff} {dict get $table $c fc}]] / 1e6}] >= [dict get $budget unity_mhz] MHz \
        "gm3/gm1 at tt" [dict get $tt ratio] <= [dict get $budget load_gm_ratio] "" \
        "PM less model error at tt" [expr {[dict get $tt pm] - $pm_model_error}] >= [dict get $budget pm_low] deg \
        "PM less model error at tt" [expr {[dict get $tt pm] - $pm_model_error}] <= [dict get $budget pm_high] deg \
        "PM less model error, worst" [expr {[tcl::mathfunc::min {*}[lmap c {tt ss ff} {dict get $table $c pm}]] - $pm_model_error}] >= [dict get $budget pm_every] deg \
        "idd at ff 3.6 V" [expr {[dict get $ff idd] * 1e3}] <= [dict get $budget idd_ma] mA \
        "M0 headroom at ss 3.0 V" [dict get $ss headroom] >= 0.1 V \
        "input pair area a device" [expr {[dict get $tt m1 width] * [dict get $tt m1 length]}] >= [dict get $budget pair_area] um2 \
        "load area a device" [expr {[dict get $tt m3 width] * [dict get $tt m3 length]}] >= [dict get $budget load_area] um2 \
        "load Vov, lowest corner" [tcl::mathfunc::min {*}[lmap c {tt ss ff} {dict get $table $c m3 vov}]] >= 0.35 V \
        "load Vov, highest corner" [tcl::mathfunc::max {*}[lmap c {tt ss ff} {dict get $table $c m3 vov}]] <= 0.5 V]
    lassign [offset $tt] sigma shares
    lappend verdicts "offset sigma" [expr {$sigma * 1e3}] <= [dict get $budget offset_mv] mV
    say "budget"
    set missed 0
    foreach {label value relation limit unit} $verdicts {
        set met [expr "$value $relation $limit"]
        if {!$met} {
            incr missed
        }
        say [format "  %-28s %9.3f %s %-6s %-4s %s" $label $value $relation $limit $unit \
            [expr {$met ? "met" : "MISSED"}]]
    }

    say "offset sigma at tt [format %.3f [expr {$sigma * 1e3}]] mV"
    dict for {name value} $shares {
        say [format "  %-8s %7.3f mV" $name [expr {$value * 1e3}]]
    }
    foreach corner {tt ss ff} {
        lassign [noise [dict get $table $corner] 10e6] total shares resistors
        say "noise at 10 MHz, $corner: [format %.2f [expr {$total * 1e9}]] nV/rtHz from the op-amp,\
            [format %.2f [expr {$resistors * 1e9}]] nV/rtHz from R1 and R2"
        dict for {name value} $shares {
            say [format "  %-8s %7.2f nV/rtHz" $name [expr {$value * 1e9}]]
        }
    }
    foreach line $notes {
        say "note: $line"
    }
    return [list $table $missed]
}

# Write sizes.tcl whole, or not at all
proc sizing::write_sizes {path sizes} {
    variable r1
    variable r2
    variable iref
    set lines [list "# Op-amp sizes, generated by blocks/opamp/sizing.tcl; do not edit" "" "namespace eval sizes \{"]
    foreach name {input_pair loads cmfb1_load drivers cmfb1_sense cmfb1_mirror tail bias
            cmfb2_pair cmfb2_mirror sources miller zero sense_res} {
        lappend lines "    variable $name [list [dict get $sizes $name]]"
    }
    foreach name {r1 r2 iref} {
        lappend lines "    variable $name [set $name]"
    }
    lappend lines "    variable shrunk_tail_units [dict get $sizes shrunk_tail_units]" "\}"
    if {[file isdirectory $path]} {
        fail "cannot write $path: it is a folder"
    }
    set partial $path.partial
    try {
        set channel [open $partial w]
        puts -nonewline $channel [join $lines \n]\n
        close $channel
        file rename -force $partial $path
    } on error {message} {
        catch {close $channel}
        file delete -force $partial
        fail "cannot write $path: $message"
    }
}

# Size every device, print the budget and write sizes.tcl
proc sizing::run {devicesPath output} {
    variable fixed
    variable tail_units
    variable tail_finger
    variable tail_rows
    variable bias_finger
    variable bias_units
    load_devices $devicesPath
    set sizes [signal_devices]
    set sizes [dict merge $sizes $fixed]
    dict set sizes tail [list mirror p {*}$tail_finger [join $tail_units :] $tail_rows]
    dict set sizes bias [list mirror n {*}$bias_finger [join $bias_units :]:1 1]
    # Start from a placeholder Miller capacitor, which the search replaces
    dict set sizes miller {caparray 10 8:8}
    dict set sizes zero {resarray 5.73 16 2:2}
    set sizes [balance $sizes]
    set sizes [choose_miller $sizes]
    set sizes [balance $sizes]
    dict set sizes shrunk_tail_units [shrunk_tail $sizes]
    say "sizes"
    dict for {name spec} $sizes {
        say [format "  %-18s %s" $name $spec]
    }
    lassign [report $sizes] table missed
    write_sizes $output $sizes
    say "wrote $output, $missed budget lines missed"
    return $missed
}

proc sizing::main {arguments} {
    variable folder
    if {[llength $arguments] > 2} {
        fail "usage: tclsh blocks/opamp/sizing.tcl ?DEVICES? ?OUTPUT?"
    }
    set devicesPath [file join $folder devices.tcl]
    set output [file join $folder sizes.tcl]
    if {[llength $arguments] >= 1} {
        set devicesPath [lindex $arguments 0]
    }
    if {[llength $arguments] == 2} {
        set output [lindex $arguments 1]
    }
    run $devicesPath $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message options]} {
        if {[dict get $options -errorcode] eq "SIZING"} {
            puts stderr "error: sizing: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
