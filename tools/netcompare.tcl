# Subcircuit comparison of two SPICE netlists

namespace eval netcompare {}

# Stop with a message about the inputs
proc netcompare::fail {message} {
    return -code error -errorcode {NETCOMPARE} $message
}

# Read a whole netlist file
proc netcompare::slurp {path} {
    if {![file isfile $path]} {
        fail "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Logical lines of a netlist with the number of their first physical line
#
# A line that begins with + continues the one before it. Comments and
# blank lines are dropped, so a continuation after a comment joins the
# last statement.
proc netcompare::statements {text label} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                fail "$label line $number: a continuation line with nothing to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Every subcircuit of a netlist: its ports and its statements
proc netcompare::subcircuits {text label} {
    set result [dict create]
    set current ""
    foreach statement [statements $text $label] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                fail "$label line $number: .subckt inside .subckt $current"
            }
            set current [lindex $words 1]
            if {$current eq ""} {
                fail "$label line $number: .subckt without a name"
            }
            if {[dict exists $result $current]} {
                fail "$label line $number: .subckt $current is defined twice"
            }
            set ports [lrange $words 2 end]
            foreach port $ports {
                if {[string first = $port] >= 0} {
                    fail "$label line $number: .subckt $current has a parameter '$port', which is not compared"
                }
            }
            dict set result $current [dict create line $number ports $ports body {}]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$current eq ""} {
                fail "$label line $number: .ends outside a subcircuit"
            }
            set current ""
            continue
        }
        if {$current ne ""} {
            set body [dict get $result $current body]
            lappend body $statement
            dict set result $current body $body
        }
    }
    if {$current ne ""} {
        fail "$label: .subckt $current has no .ends"
    }
    return $result
}

# Subcircuit instances of one subcircuit's statements, by instance name
#
# Each holds its nets, its cell and its parameters (NAME=VALUE words after
# the cell). Any other statement is refused, since it would go uncompared.
proc netcompare::instances {body label cell} {
    set result [dict create]
    foreach statement $body {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string toupper [string index $name 0]] ne "X"} {
            fail "$label line $number: '$line' in $cell is not a subcircuit instance"
        }
        set parameters {}
        while {[llength $words] > 1 && [string first = [lindex $words end]] >= 0} {
            set parameters [linsert $parameters 0 [lindex $words end]]
            set words [lrange $words 0 end-1]
        }
        if {[llength $words] < 3} {
            fail "$label line $number: instance $name in $cell has no nets or no cell"
        }
        foreach word $words {
            if {[string first = $word] >= 0} {
                fail "$label line $number: instance $name in $cell has a parameter '$word' among its nets"
            }
        }
        if {[dict exists $result $name]} {
            fail "$label line $number: instance $name is placed twice in $cell"
        }
        dict set result $name [dict create nets [lrange $words 1 end-1] \
            cell [lindex $words end] parameters [lsort $parameters] line $number]
    }
    return $result
}

# Port name of a cell's pin, from the reference netlist's definition
proc netcompare::port_name {definitions cell index} {
    if {[dict exists $definitions $cell]} {
        set port [lindex [dict get $definitions $cell ports] $index]
        if {$port ne ""} {
            return "port $port"
        }
    }
    return "pin [expr {$index + 1}]"
}

# Differences between the subcircuit CELL of two netlists, one message each
#
# The instances are compared in sorted order of their names, and the nets
# of each instance and the ports of CELL in their order. The reference's own
# subcircuit definitions name the pins in the messages. With alone set, the
# candidate must define no subcircuit but CELL.
proc netcompare::differences {reference candidate cell referenceLabel candidateLabel {alone 0}} {
    set definitions [subcircuits $reference $referenceLabel]
    set others [subcircuits $candidate $candidateLabel]
    foreach {label found} [list $referenceLabel $definitions $candidateLabel $others] {
        if {![dict exists $found $cell]} {
            fail "$label: no .subckt $cell"
        }
    }
    set messages {}

    # Compare the subcircuits that the candidate defines
    if {$alone} {
        foreach name [lsort [dict keys $others]] {
            if {$name ne $cell} {
                lappend messages "$name: $candidateLabel defines the subcircuit $name (line [dict get $others $name line]), which must come from $referenceLabel"
            }
        }
    }

    # Compare the ports in order
    set referencePorts [dict get $definitions $cell ports]
    set candidatePorts [dict get $others $cell ports]
    if {$referencePorts ne $candidatePorts} {
        lappend messages "ports: .subckt $cell has {$referencePorts} in $referenceLabel, {$candidatePorts} in $candidateLabel"
    }

    # Compare the instances by name
    set expected [instances [dict get $definitions $cell body] $referenceLabel $cell]
    set found [instances [dict get $others $cell body] $candidateLabel $cell]
    foreach name [lsort -unique [concat [dict keys $expected] [dict keys $found]]] {
        if {![dict exists $found $name]} {
            lappend messages "$name: in $referenceLabel, missing from $candidateLabel"
            continue
        }
        if {![dict exists $expected $name]} {
            lappend messages "$name: in $candidateLabel (line [dict get $found $name line]), not in $referenceLabel"
            continue
        }
        set want [dict get $expected $name]
        set have [dict get $found $name]
        if {[dict get $want cell] ne [dict get $have cell]} {
            lappend messages "$name: cell [dict get $want cell] in $referenceLabel, [dict get $have cell] in $candidateLabel"
        }
        set wantNets [dict get $want nets]
        set haveNets [dict get $have nets]
        if {[llength $wantNets] != [llength $haveNets]} {
            lappend messages "$name: [llength $wantNets] nets in $referenceLabel, [llength $haveNets] in $candidateLabel"
        } else {
            set index 0
            foreach wantNet $wantNets haveNet $haveNets {
                if {$wantNet ne $haveNet} {
                    lappend messages "$name: [port_name $definitions [dict get $want cell] $index] is on $wantNet in $referenceLabel, on $haveNet in $candidateLabel"
                }
                incr index
            }
        }
        if {[dict get $want parameters] ne [dict get $have parameters]} {
            lappend messages "$name: parameters {[dict get $want parameters]} in $referenceLabel, {[dict get $have parameters]} in $candidateLabel"
        }
    }
    return $messages
}

# Compare two files, print each difference and return the count
proc netcompare::compare {referencePath candidatePath cell {alone 0}} {
    set reference [slurp $referencePath]
    set candidate [slurp $candidatePath]
    set messages [differences $reference $candidate $cell $referencePath $candidatePath $alone]
    foreach message $messages {
        puts stderr "error: $message"
    }
    if {![llength $messages]} {
        set count [dict size [instances [dict get [subcircuits $candidate $candidatePath] $cell body] $candidatePath $cell]]
        puts "netcompare: $cell in $candidatePath matches $referencePath, $count instances"
    }
    return [llength $messages]
}

proc netcompare::main {arguments} {
    set alone 0
    if {[lindex $arguments 0] eq "-alone"} {
        set alone 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh tools/netcompare.tcl ?-alone? REFERENCE CANDIDATE CELL"
        return 2
    }
    lassign $arguments reference candidate cell
    if {[catch {compare $reference $candidate $cell $alone} count options]} {
        if {[dict get $options -errorcode] ne "NETCOMPARE"} {
            return -options $options $count
        }
        puts stderr "error: $count"
        return 1
    }
    if {$count} {
        puts stderr "netcompare: $cell differs in $count [expr {$count == 1 ? "place" : "places"}]"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [netcompare::main $::argv]
}
