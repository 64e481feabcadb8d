# Matching benches against closed-form figures

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place catalogue
puts "benches.test: matching benches on schematic and extracted netlists"

set benches [file join $vt::test::root benches tiles]
set spice [file join $vt::test::root build spice]

# Run one bench at tt, 27 C and 3.3 V on the given netlist text
#
# The deck's title line is replaced by the kit's models and the netlist, as
# signoff does, and every "name = value" line of the output is returned.
proc vt::test::bench {name netlist} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    # Load the continuous models at tt without the legacy discrete ones (RF,
    # varactor, SONOS and SRAM devices), which no tile uses and which take
    # most of ngspice's start-up time
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set models {}
    foreach part {continuous/parameters_fet_tt continuous/parameters_res_nom
            continuous/parameters_cap_nom continuous/models_global continuous/models_fet
            continuous/models_resistors continuous/models_capacitors
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
        set path [file join $combined $part.spice]
        if {![file isfile $path]} {
            error "PDK_ROOT: no sky130A model file $path"
        }
        lappend models ".include \"$path\""
    }
    set deck [split [slurp [file join $::benches $name.sp]] \n]
    set folder [scratch bench]
    try {
        set cells [file join $folder cells.spice]
        set channel [open $cells w]
        puts $channel $netlist
        close $channel
        set run [file join $folder run.sp]
        set channel [open $run w]
        puts $channel "* $name bench at tt, 3.3 V, 27 C"
        puts $channel ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
        puts $channel ".param process_mc_factor=1 mismatch_factor=1"
        puts $channel [join $models \n]
        puts $channel ".include \"$cells\""
        puts $channel ".param vdd=3.3"
        puts $channel ".temp 27"
        puts $channel [join [lrange $deck 1 end] \n]
        close $channel
        set result [run ngspice -b $run]
        set values [dict create]
        foreach line [split [dict get $result stdout] \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> key value]
                    && [string is double -strict $value]} {
                dict set values $key $value
            }
        }
        return $values
    } finally {
        file delete -force $folder
    }
}

# Schematic netlist of a catalogue cell
proc vt::test::schematic {cell} {
    set path [file join $::spice $cell.spice]
    if {![file isfile $path]} {
        error "netlist: no $path, run make first"
    }
    return [slurp $path]
}

# Netlist whose cell wraps the real one with extra elements
#
# The real subcircuit is renamed to NAME_core, and a new NAME holds it
# with its ports renamed by map and the extra lines added.
proc vt::test::wrapped {cell ports map extra} {
    set text [schematic $cell]
    set text [string map [list "$cell " "${cell}_core " "$cell\n" "${cell}_core\n"] $text]
    set inner {}
    foreach port $ports {
        lappend inner [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
    }
    append text ".subckt $cell $ports\n"
    append text "Xcore $inner ${cell}_core\n"
    append text [join $extra \n]\n
    append text ".ends $cell\n"
    return $text
}

proc vt::test::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Predicted offset sigma, from the placement of the cell under test
test benches-1.1 {the pair bench predicts sqrt(2) 12 mV um / sqrt(W L NF) of its own cell within 1 %} -body {
    regexp -line {^XDUT .* (vt_pair_\S+)$} [vt::test::slurp [file join $benches pair.sp]] -> cell
    set placement [vt::place::entry [vt::catalogue::spec $cell]]
    set area [expr {[dict get $placement w] * [dict get $placement l] * [dict get $placement nf]}]
    set expected [expr {sqrt(2.0) * 12e-3 / sqrt($area) * 1e6}]
    set values [vt::test::bench pair [vt::test::schematic $cell]]
    list $cell [format %.2f $expected] [vt::test::near [dict get $values sigma_pred_uv] $expected 0.01]
} -result {vt_pair_p_w5_l2_f16_r2 1341.64 1}

test benches-1.2 {the pair bench finds no offset on the symmetric schematic} -body {
    set values [vt::test::bench pair [vt::test::schematic vt_pair_p_w5_l2_f16_r2]]
    expr {[dict get $values vos_uv] < 1.0}
} -result 1

# Offsets of either sign print the same magnitude
# A source of +0.5 mV in series with gate A lowers that gate, so the balance
# needs gate B 0.5 mV below gate A, a negative offset.
foreach {label offset sign} {lowered 0.5m -1 raised -0.5m 1} {
    test benches-1.3.$label "gate A $label by 500 uV prints vos_uv of 500 and a signed offset of [expr {$sign > 0 ? {+} : {-}}]500" -body {
        set netlist [vt::test::wrapped vt_pair_p_w5_l2_f16_r2 {DA DB GA GB S B} {GA GAI} \
            [list "VOFF GA GAI $offset"]]
        set values [vt::test::bench pair $netlist]
        list [vt::test::near [dict get $values vos_uv] 500.0 0.02] \
            [expr {[dict get $values vos_signed_uv] * $sign > 0}] \
            [expr {[dict get $values vos_norm] * $sign > 0}]
    } -result {1 1 1}
}

# Mirror ratio on the schematic
test benches-2.1 {the mirror bench gives the drawn ratio of 4 on the schematic} -body {
    set values [vt::test::bench mirror [vt::test::schematic vt_mirror_n_w5_l2_u1x4_r1]]
    list [vt::test::near [dict get $values ratio] 4.0 0.005] \
        [expr {[dict get $values ratio_err_pct] < 0.01}]
} -result {1 1}

foreach {label current sign} {more 0.8u 1 less -0.8u -1} {
    test benches-2.2.$label "an output that takes 2 % $label prints a 2 % error of its sign" -body {
        set netlist [vt::test::wrapped vt_mirror_n_w5_l2_u1x4_r1 {DA DB G S B} {} \
            [list "IERR DB S $current"]]
        set values [vt::test::bench mirror $netlist]
        list [vt::test::near [dict get $values ratio_err_pct] 2.0 0.01] \
            [expr {[dict get $values ratio_err_signed_pct] * $sign > 0}]
    } -result {1 1}
}

# Resistor ratio on the schematic
test benches-3.1 {the resistor bench gives the drawn ratio of 2 on the schematic} -body {
    set values [vt::test::bench resarray [vt::test::schematic vt_resarray_w1p41_l4_u2x4]]
    list [vt::test::near [dict get $values ratio] 2.0 0.005] \
        [expr {[dict get $values ratio_err_pct] < 0.01}]
} -result {1 1}

test benches-3.2 {segment resistance matches the coefficients of the kit's res_high_po_1p41 model} -body {
    # the model gives 254.77 Ohm of heads and 230.05 Ohm a um of body at tt and 27 C
    set values [vt::test::bench resarray [vt::test::schematic vt_resarray_w1p41_l4_u2x4]]
    set segment [expr {254.77 + 230.05 * 4}]
    list [vt::test::near [dict get $values r_a_ohm] [expr {2 * $segment}] 0.05] \
        [vt::test::near [dict get $values r_b_ohm] [expr {4 * $segment}] 0.05]
} -result {1 1}

foreach {label extra sign} {
    higher {RERR BNI RB_N 48} 1
    lower {RERR RB_P RB_N 475k} -1
} {
    test benches-3.3.$label "a resistor B 1 % $label prints a 1 % error of its sign" -body {
        if {[lindex $extra 1] eq "BNI"} {
            set map {RB_N BNI}
        } else {
            set map {}
        }
        set netlist [vt::test::wrapped vt_resarray_w1p41_l4_u2x4 {RA_P RA_N RB_P RB_N B} \
            $map [list $extra]]
        set values [vt::test::bench resarray $netlist]
        list [vt::test::near [dict get $values ratio_err_pct] 1.0 0.1] \
            [expr {[dict get $values ratio_err_signed_pct] * $sign > 0}]
    } -result {1 1}
}

# Capacitor ratio, and capacitance on the extracted netlist
test benches-4.1 {the capacitor bench gives the drawn ratio of 4 on the schematic} -body {
    set values [vt::test::bench caparray [vt::test::schematic vt_caparray_s10_u2x8]]
    list [vt::test::near [dict get $values ratio] 4.0 0.005] \
        [expr {[dict get $values ratio_err_pct] < 0.01}]
} -result {1 1}

foreach {label extra sign} {
    larger {CERR CBT CBB 33f} 1
    smaller {CERR CAT CAB 8.25f} -1
} {
    test benches-4.2.$label "a capacitor ratio 2 % $label prints a 2 % error of its sign" -body {
        set netlist [vt::test::wrapped vt_caparray_s10_u2x8 {CAT CAB CBT CBB B} {} [list $extra]]
        set values [vt::test::bench caparray $netlist]
        list [vt::test::near [dict get $values ratio_err_pct] 2.0 0.05] \
            [expr {[dict get $values ratio_err_signed_pct] * $sign > 0}]
    } -result {1 1}
}

test benches-4.3 {capacitor A on the extracted netlist is within 10 % of the kit's area and perimeter terms} -setup {
    set extracted [file join $vt::test::root build extracted vt_caparray_s10_u2x8.spice]
    file delete $extracted
    set run [vt::test::run sh -c "cd '$vt::test::root' &&\
        signoff extract signoff/tiles.toml vt_caparray_s10_u2x8"]
} -body {
    # 2.00 fF/um2 and 0.19 fF/um at tt, two units of 10 um by 10 um
    set expected [expr {2 * (2.00 * 10 * 10 + 0.19 * 2 * (10 + 10))}]
    set values [vt::test::bench caparray [vt::test::slurp $extracted]]
    list [dict get $run status] [format %.1f $expected] \
        [vt::test::near [dict get $values c_a_ff] $expected 0.10] \
        [vt::test::near [dict get $values c_b_ff] [expr {4 * $expected}] 0.10]
} -result {0 415.2 1 1}

# A bench without its cell prints no figure
test benches-5.1 {the mirror bench on a netlist without the cell gives no ratio} -body {
    dict exists [vt::test::bench mirror "* no cells\n"] ratio_err_pct
} -result 0

test benches-5.2 {the capacitor bench on a garbled netlist gives no ratio} -body {
    dict exists [vt::test::bench caparray ".subckt vt_caparray_s10_u2x8 CAT CAB\n+"] ratio_err_pct
} -result 0

cleanupTests
