# Batch netlisting with xschem

namespace eval xschemnet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rcfile [file join $root xschemrc]
}

source [file join $xschemnet::root tools netcompare.tcl]

# Stop with a message
proc xschemnet::fail {message} {
    return -code error -errorcode {XSCHEMNET} $message
}

# Netlist a schematic into FOLDER/NAME and return the netlist's path
#
# With subckt set, the top level is written as a subcircuit named after the
# schematic, with its ports in the order of the symbol beside it. xschem
# writes ~/.xschem on every start, so it runs with HOME set to a folder of
# its own, which is deleted afterwards. The kit's xschemrc opens a TCP port
# for a waveform viewer, which the batch run turns off.
proc xschemnet::netlist {schematic folder name {subckt 0}} {
    variable rcfile
    if {[auto_execok xschem] eq ""} {
        fail "xschem: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT: not set"
    }
    if {![file isfile $schematic]} {
        fail "no schematic $schematic"
    }
    file mkdir $folder
    set path [file join $folder $name]
    file delete -force $path

    # Run xschem with a home folder of its own
    set settings "set bespice_listen_port {}; set top_is_subckt $subckt"
    set command [list xschem -n -s -q -x -r --rcfile $rcfile -o [file normalize $folder] -N $name \
        --tcl $settings [file normalize $schematic]]
    close [file tempfile home vinca-xschem-]
    file delete $home
    file mkdir $home
    set saved [expr {[info exists ::env(HOME)] ? [list $::env(HOME)] : {}}]
    set ::env(HOME) $home
    try {
        set status [catch {exec {*}$command < /dev/null 2>@1} output options]
    } finally {
        if {[llength $saved]} {
            set ::env(HOME) [lindex $saved 0]
        } else {
            unset ::env(HOME)
        }
        file delete -force $home
    }

    # Refuse a short between labels, a failed run and a missing netlist
    #
    # xschem ends with a status of its own after a short, so the short is
    # looked for first.
    regsub {\n?child process exited abnormally$} $output {} output
    set shorts [lsearch -all -inline -glob [split $output \n] {*Net shorted*}]
    if {[llength $shorts]} {
        fail "xschem found labels of different names on one net in $schematic: [string trim [lindex $shorts 0]]"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "xschem did not run: $output"
        }
        set last [string trim [lindex [split [string trim $output] \n] end]]
        fail "xschem ended with status [lindex $code 2] on $schematic, after '$last'"
    }
    if {![file isfile $path]} {
        fail "xschem wrote no netlist $path from $schematic"
    }
    if {[file size $path] == 0} {
        fail "xschem wrote an empty netlist $path from $schematic"
    }
    return $path
}

# Netlist a schematic as a subcircuit and compare it with the reference
#
# The candidate must define CELL alone, since every subcircuit that it
# instances comes from the reference.
proc xschemnet::check {schematic reference cell folder} {
    set path [netlist $schematic $folder $cell.spice 1]
    puts "xschemnet: netlisted $schematic into $path"
    return [netcompare::compare $reference $path $cell 1]
}

proc xschemnet::main {arguments} {
    set usage "usage: tclsh tools/xschemnet.tcl netlist SCHEMATIC FOLDER NAME
       tclsh tools/xschemnet.tcl check SCHEMATIC REFERENCE CELL FOLDER"
    set action [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    try {
        switch -- $action {
            netlist {
                if {[llength $arguments] != 3} {
                    puts stderr $usage
                    return 2
                }
                set path [netlist {*}$arguments]
                puts "xschemnet: netlisted [lindex $arguments 0] into $path"
                return 0
            }
            check {
                if {[llength $arguments] != 4} {
                    puts stderr $usage
                    return 2
                }
                set count [check {*}$arguments]
                if {$count} {
                    puts stderr "xschemnet: [lindex $arguments 0] differs from [lindex $arguments 1] in $count [expr {$count == 1 ? "place" : "places"}]"
                    return 1
                }
                return 0
            }
            default {
                puts stderr $usage
                return 2
            }
        }
    } trap XSCHEMNET {message} {
        puts stderr "error: $message"
        return 1
    } trap NETCOMPARE {message} {
        puts stderr "error: $message"
        return 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [xschemnet::main $::argv]
}
