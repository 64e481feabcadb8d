# Op-amp operating-point table

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
puts "oppoints.test: benches/opamp/oppoints.tcl on a stand-in netlist and log, then oppoints.sp on the schematic"

source [file join $root benches opamp oppoints.tcl]
set cases [file join $root tests cases oppoints]
set netlist [vt::test::slurp [file join $cases cells.spice]]
set log [vt::test::slurp [file join $cases show.out]]

# Run main on a folder that holds the given files, returning status and output
proc run_case {files} {
    set folder [vt::test::scratch oppoints]
    try {
        foreach {name text} $files {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
        set result [vt::test::run [info nameofexecutable] \
            [file join $::root benches opamp oppoints.tcl] $folder]
    } finally {
        file delete -force $folder
    }
    return [list [dict get $result status] [dict get $result stdout]]
}

# Figure of a run's output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# Table row of one device in a run's output
proc row {output device} {
    foreach line [split $output \n] {
        if {[string match "| $device | *" $line]} {
            return [string trim [regsub -all {\s*\|\s*} $line { }]]
        }
    }
    return ""
}

test oppoints-1.1 {the stand-in gives each device its fingers, sizes and scaled currents} -body {
    lassign [run_case [list cells.spice $netlist run.log $log]] status output
    list $status [row $output MA] [row $output ML]
} -result {0 {MA XPAIR 2 2 1 20.00 240.0 0.200 12.0 150 0.400 150} {ML XLOAD 6 4 2 12.00 180.0 0.120 15.0 200 1.500 180}}

test oppoints-1.2 {the figures count three saturated devices and the least margin is MB's} -body {
    lassign [run_case [list cells.spice $netlist run.log $log]] status output
    list [figure $output devices] [figure $output saturated] [figure $output least_vds_margin_mv] \
        [regexp {least VDS - VDSAT is that of MB$} [string trim $output]]
} -result {3 3 150.0 1}

test oppoints-1.3 {with the two VDS swapped the least margin is MA's} -body {
    set swapped [string map {"vds               0.40" "vds               0.30~"} $log]
    set swapped [string map {"vds               0.30\n" "vds               0.40\n"} $swapped]
    set swapped [string map {"0.30~" "0.30"} $swapped]
    lassign [run_case [list cells.spice $netlist run.log $swapped]] status output
    list [figure $output least_vds_margin_mv] [regexp {that of MA$} [string trim $output]]
} -result {150.0 1}

test oppoints-1.4 {VDS 1 mV under VDSAT is not saturated, 1 mV over is} -body {
    set under [string map {"vds               0.30" "vds               0.149"} $log]
    set over [string map {"vds               0.30" "vds               0.151"} $log]
    lassign [run_case [list cells.spice $netlist run.log $under]] - under_output
    lassign [run_case [list cells.spice $netlist run.log $over]] - over_output
    list [figure $under_output saturated] [figure $under_output least_vds_margin_mv] \
        [figure $over_output saturated] [figure $over_output least_vds_margin_mv]
} -result {2 -1.0 3 1.0}

foreach {name files message} [list \
    no-end [list cells.spice $netlist run.log [string map {"devices end" ""} $log]] \
        {the log ends before 'devices end'} \
    garbled [list cells.spice $netlist run.log [string map {"2.0e-08" "nan"} $log]] \
        {ML gds: "nan" is not a finite number} \
    short-block [list cells.spice $netlist run.log [string map {"        gds            1.0e-07\n" ""} $log]] \
        {MA: the log shows only*} \
    no-device [list cells.spice $netlist run.log "devices end\n"] \
        {the log shows no device} \
    flat [list cells.spice "* flat\nM1 a b c d nch w=1 l=1\n" run.log $log] \
        {the netlist holds no subcircuit opamp*} \
    no-instance [list cells.spice [string map {XLOAD XOTHER} $netlist] run.log $log] \
        {ML: no instance XLOAD in the op-amp} \
    no-group [list cells.spice $netlist run.log [string map {"device ML XLOAD B" "device ML XLOAD C"} $log]] \
        {ML: vt_mirror_p_w4_l2_u2x6_r1 has no device C} \
    no-log [list cells.spice $netlist] \
        {no run.log in *} \
    no-netlist [list run.log $log] \
        {no cells.spice in *} \
] {
    test oppoints-2.$name "a $name run fails with an Error line" -body {
        lassign [run_case $files] status output
        list $status [string match "Error: opamp oppoints: $message" [string trim $output]]
    } -result {1 1}
}

# Run the deck on the schematic of record at tt, 27 C and 3.3 V
proc schematic_run {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set folder [vt::test::scratch oppoints-schematic]
    try {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $channel
        file copy [file join $::root blocks opamp opamp.spice] [file join $folder cells.spice]
        set deck [split [vt::test::slurp [file join $::root benches opamp oppoints.sp]] \n]
        set channel [open [file join $folder run.sp] w]
        puts $channel "* oppoints at tt, 3.3 V, 27 C"
        foreach line [vt::bench::kit tt] {
            puts $channel $line
        }
        puts $channel ".temp 27\n.param vdd=3.3\n.include cells.spice"
        puts $channel [join [lrange $deck 1 end] \n]
        close $channel
        vt::test::with_env {OMP_NUM_THREADS 1} {
            vt::test::run sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"
        }
        set result [vt::test::run [info nameofexecutable] \
            [file join $::root benches opamp oppoints.tcl] $folder]
    } finally {
        file delete -force $folder
    }
    return $result
}

# Drain current of a device in the table (uA)
proc current {output device} {
    return [lindex [row $output $device] 5]
}

source [file join $root tests bench_support.tcl]
puts "oppoints.test: running oppoints.sp on blocks/opamp/opamp.spice"
set schematic [schematic_run]

test oppoints-3.1 {the schematic shows 24 devices, every one saturated} -body {
    set output [dict get $schematic stdout]
    list [dict get $schematic status] [figure $output devices] [figure $output saturated]
} -result {0 24 24}

test oppoints-3.2 {the currents meet at each node: the tail feeds M1 and M2, M11 carries M9 and M10, MB2 feeds MB3, M20 carries M18 and MB4} -body {
    set output [dict get $schematic stdout]
    foreach device {M0 M1 M2 M9 M10 M11 MB2 MB3 M20 M18 MB4} {
        set $device [current $output $device]
    }
    puts "oppoints.test: M0 $M0 = M1 + M2 [expr {$M1 + $M2}] uA, M11 $M11 = M9 + M10 [expr {$M9 + $M10}] uA"
    list [expr {abs($M0 - $M1 - $M2) < 0.002 * $M0}] \
        [expr {abs($M11 - $M9 - $M10) < 0.002 * $M11}] \
        [expr {abs($MB2 - $MB3) < 0.002 * $MB2}] \
        [expr {abs($M20 - $M18 - $MB4) < 0.002 * $M20}]
} -result {1 1 1 1}

cleanupTests
