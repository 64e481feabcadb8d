# Op-amp xschem views

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
puts "opamp_xschem.test: primitive symbols, opamp.sch against opamp.spice, and the ac testbench in ngspice"

source [file join $root tools xschemnet.tcl]
source [file join $root tile xschem symbols.tcl]

set cases [file join $root tests cases xschem]
set reference [file join $root blocks opamp opamp.spice]
set work [vt::test::scratch xschem]

# Copy the op-amp's schematic and symbol into a folder and apply a case's patch
proc patched {name} {
    set folder [file join $::work $name]
    file mkdir [file join $folder blocks opamp]
    foreach view {opamp.sch opamp.sym} {
        file copy -force [file join $::root blocks opamp $view] [file join $folder blocks opamp $view]
    }
    exec patch -s -p1 -d $folder < [file join $::cases $name.patch]
    return [file join $folder blocks opamp opamp.sch]
}

# Run tools/xschemnet.tcl check on a schematic into a folder of the scratch
# folder, with PATH changed if given
proc check_run {schematic label {path ""}} {
    set command [list [info nameofexecutable] [file join $::root tools xschemnet.tcl] \
        check $schematic $::reference opamp [file join $::work $label net]]
    if {$path eq ""} {
        set run [vt::test::run {*}$command]
    } else {
        set run [vt::test::with_env [list PATH $path] {vt::test::run {*}$command}]
    }
    return [list [dict get $run status] [string map [list $::work/ "" $::root/ ""] [dict get $run stderr]]]
}

# Write a stand-in xschem into its own folder and return that folder
proc standin_xschem {name script} {
    set folder [file join $::work $name]
    file mkdir $folder
    set path [file join $folder xschem]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# Symbol and polarity of every primitive that a schematic places
proc primitive_uses {text} {
    set result {}
    foreach {- symbol name cell} [regexp -all -inline -line \
            {^C \{tile/xschem/(\w+)\.sym\} .*\{name=(\w+) cell=(\w+)\}$} $text] {
        lappend result $name $symbol $cell
    }
    return $result
}

# Instances whose cell is not of the kind that their symbol draws
proc misdrawn {uses} {
    set result {}
    foreach {name symbol cell} $uses {
        regsub {[23]$} $symbol {} kind
        if {![string match ${kind}_* $cell]} {
            lappend result "$name: $symbol.sym draws $cell"
        }
    }
    return $result
}

# A limit of a row of a limits file
proc row_limit {path row key} {
    set text [vt::test::slurp $path]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]} {
            if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $block -> value] || ![string is double -strict $value]} {
                error "$path: row $row has no number for $key"
            }
            return $value
        }
    }
    error "$path: no row $row"
}

# Output common-mode error printed by the ac testbench, judged against a limit
proc vocm_verdict {output status limit} {
    if {$status != 0} {
        return "ngspice ended with status $status"
    }
    set errors [lsearch -all -inline -regexp [split $output \n] {(?i)error}]
    if {[llength $errors]} {
        return "ngspice reported [string trim [lindex $errors 0]]"
    }
    set values [regexp -all -inline -line {^vocm_err_mv\s*=\s*(\S+)\s*$} $output]
    if {[llength $values] != 2} {
        return "ngspice printed vocm_err_mv [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        return "ngspice printed vocm_err_mv as '$value'"
    }
    if {abs($value) > $limit} {
        return "output common mode [format %.3f $value] mV off VOCM, over the $limit mV of output_cm_error"
    }
    return ""
}

# Symbols

test opamp-xschem-1.1 {every primitive symbol is what tile/xschem/symbols.tcl writes} -body {
    set folder [file join $work symbols]
    symbols::write $folder
    set differ {}
    foreach path [lsort [glob -directory $folder *.sym]] {
        set committed [file join $root tile xschem [file tail $path]]
        if {![file isfile $committed] || [vt::test::slurp $committed] ne [vt::test::slurp $path]} {
            lappend differ [file tail $path]
        }
    }
    list [llength [glob -directory $folder *.sym]] $differ \
        [llength [glob -directory [file join $root tile xschem] *.sym]]
} -output {*} -match glob -result {8 {} 8}

test opamp-xschem-1.2 {a symbol's pins follow its primitive's port order, and the file says it is generated} -body {
    set text [symbols::text vt_mirror_n3 mirror n 3]
    list [string match "v \{xschem version=*" [lindex [split $text \n] 0]] [lindex [split $text \n] 1] \
        [lmap {- name} [regexp -all -inline -line {name=(\w+) dir} $text] {set name}]
} -result {1 {generated by tile/xschem/symbols.tcl; do not edit} {DA DB DC G S B}}

test opamp-xschem-1.3 {every primitive of opamp.sch is drawn by the symbol of its kind and polarity} -body {
    set uses [primitive_uses [vt::test::slurp [file join $root blocks opamp opamp.sch]]]
    list [expr {[llength $uses] / 3}] [misdrawn $uses]
} -result {14 {}}

test opamp-xschem-1.4 {a p pair drawn as an n pair and a two-device mirror drawn as three are named} -body {
    misdrawn {XM1M2 vt_pair_n vt_pair_p_w12p5_l1p5_f16_r2 XBIAS vt_mirror_n2 vt_mirror_n_w1_l2_u8x10x1_r1
        XCC vt_resarray vt_caparray_s8_u12x12}
} -result {{XM1M2: vt_pair_n.sym draws vt_pair_p_w12p5_l1p5_f16_r2} {XCC: vt_resarray.sym draws vt_caparray_s8_u12x12}}

# opamp.sch against the schematic of record
#
# A mirror drawn with the wrong device count passes 1.4 and is caught here,
# by its count of nets.
test opamp-xschem-2.1 {xschem's netlist of opamp.sch holds the instances and ports of opamp.spice and no subcircuit of its own} -body {
    set folder [file join $work record]
    set path [xschemnet::netlist [file join $root blocks opamp opamp.sch] $folder opamp.spice 1]
    set text [vt::test::slurp $path]
    list [netcompare::differences [vt::test::slurp $reference] $text opamp opamp.spice xschem 1] \
        [dict keys [netcompare::subcircuits $text xschem]] \
        [dict size [netcompare::instances [dict get [netcompare::subcircuits $text xschem] opamp body] xschem opamp]]
} -result {{} opamp 14}

test opamp-xschem-2.2 {the check command passes opamp.sch} -body {
    set run [vt::test::run [info nameofexecutable] [file join $root tools xschemnet.tcl] check \
        [file join $root blocks opamp opamp.sch] $reference opamp [file join $work command]]
    list [dict get $run status] [dict get $run stderr] [lindex [split [dict get $run stdout] \n] end-1]
} -match glob -result {0 {} {netcompare: opamp in * matches *, 14 instances}}

test opamp-xschem-3.1 {two swapped nets of XM5M6 fail, naming the instance and its ports} -body {
    check_run [patched swapped_nets] swapped_nets
} -result {1 {error: XM5M6: port GA is on X1 in blocks/opamp/opamp.spice, on X2 in swapped_nets/net/opamp.spice
error: XM5M6: port GB is on X2 in blocks/opamp/opamp.spice, on X1 in swapped_nets/net/opamp.spice
xschemnet: swapped_nets/blocks/opamp/opamp.sch differs from blocks/opamp/opamp.spice in 2 places
}}

test opamp-xschem-3.2 {a missing XM13 fails, naming it} -body {
    check_run [patched missing_instance] missing_instance
} -result {1 {error: XM13: in blocks/opamp/opamp.spice, missing from missing_instance/net/opamp.spice
xschemnet: missing_instance/blocks/opamp/opamp.sch differs from blocks/opamp/opamp.spice in 1 place
}}

test opamp-xschem-3.3 {INP and INN swapped in the symbol's port order fail} -body {
    check_run [patched swapped_ports] swapped_ports
} -result {1 {error: ports: .subckt opamp has {INP INN OUTP OUTN VOCM IREF VDD VSS} in blocks/opamp/opamp.spice, {INN INP OUTP OUTN VOCM IREF VDD VSS} in swapped_ports/net/opamp.spice
xschemnet: swapped_ports/blocks/opamp/opamp.sch differs from blocks/opamp/opamp.spice in 1 place
}}

test opamp-xschem-3.4 {two labels on one wire fail} -body {
    check_run [patched short_labels] short_labels
} -result {1 {error: xschem found labels of different names on one net in short_labels/blocks/opamp/opamp.sch: Error: Net shorted: X1 - X2
}}

# A missing or failing xschem
test opamp-xschem-4.1 {a missing xschem fails} -body {
    check_run [file join $root blocks opamp opamp.sch] missing [file join $work nobin]
} -result {1 {error: xschem: not found on PATH
}}

test opamp-xschem-4.2 {an xschem that writes no netlist fails} -body {
    set bin [standin_xschem silent {exit 0}]
    check_run [file join $root blocks opamp opamp.sch] silent $bin:$::env(PATH)
} -result {1 {error: xschem wrote no netlist silent/net/opamp.spice from blocks/opamp/opamp.sch
}}

test opamp-xschem-4.3 {an xschem that writes an empty netlist, and one that ends with status 1, fail} -body {
    set empty [standin_xschem empty {
while [ $# -gt 0 ]; do
  case "$1" in -o) folder="$2"; shift;; -N) name="$2"; shift;; esac
  shift
done
: > "$folder/$name"}]
    set failing [standin_xschem failing {echo "load_schematic(): unable to open file"; exit 1}]
    set schematic [file join $root blocks opamp opamp.sch]
    list [check_run $schematic empty $empty:$::env(PATH)] [check_run $schematic failing $failing:$::env(PATH)]
} -result {{1 {error: xschem wrote an empty netlist empty/net/opamp.spice from blocks/opamp/opamp.sch
}} {1 {error: xschem ended with status 1 on blocks/opamp/opamp.sch, after 'load_schematic(): unable to open file'
}}}

test opamp-xschem-4.4 {a schematic that does not exist fails} -body {
    check_run [file join $work absent opamp.sch] absent
} -result {1 {error: no schematic absent/opamp.sch
}}

test opamp-xschem-4.5 {an unset PDK_ROOT fails} -body {
    set run [vt::test::without_env PDK_ROOT {
        vt::test::run [info nameofexecutable] [file join $root tools xschemnet.tcl] check \
            [file join $root blocks opamp opamp.sch] $reference opamp [file join $work nokit net]
    }]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {error: PDK_ROOT: not set
}}

# The ac testbench
test opamp-xschem-5.1 {the output common-mode limit is read from output_cm_error, and a missing row or number fails} -body {
    set limits [file join $work limits.toml]
    set channel [open $limits w]
    puts $channel "\[\[spec\]\]\nname = \"output_cm_error\"\nmax = \"fifty\"\n\n\[\[spec\]\]\nname = \"other\"\nmax = 3"
    close $channel
    list [row_limit [file join $root signoff opamp.limits.toml] output_cm_error max] \
        [catch {row_limit $limits output_cm_error max} message] [string map [list $work/ ""] $message] \
        [catch {row_limit $limits absent max} message] [string map [list $work/ ""] $message]
} -result {50 1 {limits.toml: row output_cm_error has no number for max} 1 {limits.toml: no row absent}}

test opamp-xschem-5.2 {the verdict passes 49.9 mV either way and fails 50.1 mV either way} -body {
    lmap value {49.9 -49.9 50.1 -50.1} {
        vocm_verdict "vocm_out = 1.25\nvocm_err_mv = $value\n" 0 50
    }
} -result {{} {} {output common mode 50.100 mV off VOCM, over the 50 mV of output_cm_error} {output common mode -50.100 mV off VOCM, over the 50 mV of output_cm_error}}

test opamp-xschem-5.3 {the verdict fails a missing, doubled or garbled figure, an error line and a failed run} -body {
    list [vocm_verdict "vocm_out = 1.2\n" 0 50] \
        [vocm_verdict "vocm_err_mv = 1\nvocm_err_mv = 2\n" 0 50] \
        [vocm_verdict "vocm_err_mv = nan(ind)x\n" 0 50] \
        [vocm_verdict "Error: no such vector vocm\nvocm_err_mv = 1\n" 0 50] \
        [vocm_verdict "vocm_err_mv = 1\n" 1 50]
} -result {{ngspice printed vocm_err_mv 0 times} {ngspice printed vocm_err_mv 2 times} {ngspice printed vocm_err_mv as 'nan(ind)x'} {ngspice reported Error: no such vector vocm} {ngspice ended with status 1}}

test opamp-xschem-5.4 {xschem netlists ac_tb.sch and ngspice holds its output common mode within output_cm_error of VOCM} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: not found on PATH"
    }
    set folder [file join $work ac_tb]
    set path [xschemnet::netlist [file join $root benches opamp ac_tb.sch] $folder ac_tb.spice]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {{set num_threads=1} {set ng_nomodcheck} {set norefvalue}
        {set numdgt=10} {set ngbehavior=hsa}} \n]
    close $channel
    set run [vt::test::with_env {OMP_NUM_THREADS 1} {
        vt::test::run sh -c "cd '$folder' && exec ngspice -b ac_tb.spice"
    }]
    set output "[dict get $run stdout]\n[dict get $run stderr]"
    regexp -line {^vocm_err_mv\s*=\s*(\S+)} $output -> value
    puts "ac_tb: vocm_err_mv = [expr {[info exists value] ? $value : {none}}]"
    list [regexp -line {^XDUT inp inn outp outn vocm iref vdd GND opamp$} [vt::test::slurp $path]] \
        [vocm_verdict $output [dict get $run status] \
            [row_limit [file join $root signoff opamp.limits.toml] output_cm_error max]]
} -result {1 {}}

file delete -force $work
cleanupTests
