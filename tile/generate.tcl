# Netlist generator and catalogue queries

set here [file dirname [file normalize [info script]]]
foreach part {place netlist catalogue cellname} {
    source [file join $here $part.tcl]
}

# Take the kit from --kit or the environment
#
# Commands: netlist OUTDIR PRIMITIVE ARGS, names, spec CELL and name PRIMITIVE ARGS.
set kit sky130A
if {[info exists env(PDK)]} {
    set kit $env(PDK)
}
if {[lindex $argv 0] eq "--kit"} {
    set kit [lindex $argv 1]
    set argv [lrange $argv 2 end]
}

# Run one command, refusing with one line on any error
if {[catch {
    set command [lindex $argv 0]
    switch -- $command {
        netlist {
            set usage "usage: tclsh tile/generate.tcl netlist OUTDIR PRIMITIVE ARGS"
            set folder [lindex $argv 1]
            set spec [lrange $argv 2 end]

            # A primitive where OUTDIR belongs means that OUTDIR was left out
            set primitives $vt::place::primitives
            if {[llength $argv] < 2
                    || ($folder in $primitives && [lindex $spec 0] ni $primitives)} {
                error "outdir: the output folder is missing ($usage)"
            }
            if {![llength $spec]} {
                error "primitive: the primitive is missing ($usage)"
            }
            set placement [vt::place::entry $spec $kit]
            puts [vt::netlist::write $placement $folder]
        }
        names {
            puts [join [vt::catalogue::names $kit] \n]
        }
        spec {
            if {[llength $argv] != 2} {
                error "spec: takes one cell name, got [expr {[llength $argv] - 1}] words"
            }
            puts [join [vt::cellname::spec [lindex $argv 1] $kit]]
        }
        name {
            if {[llength $argv] < 2} {
                error "name: takes PRIMITIVE ARGS, got nothing"
            }
            puts [vt::cellname::name [lrange $argv 1 end] $kit]
        }
        default {
            error "command: must be netlist, names, spec or name, got '$command'"
        }
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
