# Loop breaker for internal loops
#
# Usage: tclsh tools/loopbreak.tcl NETLIST CELL NET OUTPUT
#    or: source tools/loopbreak.tcl; vt::loopbreak::run NETLIST CELL NET OUTPUT
#
# CELL is flattened down to the kit's devices, and every MOS gate on NET
# (or on one of its extracted pieces NET__*) whose drain and source are both
# off the net is moved to a new node, NET_gates. A device that makes the
# net, such as the diode of a CMFB mirror, stays whole. OUTPUT gets one flat
# subcircuit named CELL with the ports of CELL followed by NET_gates and
# NET, so that a bench places its Tian probe between them as it would at a
# pin: VT from NET_gates to NET and IT from ground into NET_gates. A probe
# inside the subcircuit also works in ngspice 45 (alter @v.xdut.vt[acmag],
# i(v.xdut.vt)), but ports keep the probe, its orientation and the loop
# formula in the bench deck.
#
# An error starts with a word: missing (file, cell or net), nogate, port
# (NET is a port of CELL) or garbled. OUTPUT is then left as it was, and the
# command exits with status 1.

namespace eval vt::loopbreak {
    # elements that the flattener copies, by first letter
    variable plain {r c v i}

    # kit MOS models, whose nodes are drain, gate, source and body
    variable mos {^sky130_fd_pr__(special_)?[np]fet_}
    variable kit {^sky130_fd_pr__}
}

# Read a netlist into its subcircuits
#
# The result maps each subcircuit name, in lower case, to a dict of its
# name, ports and cards. A card is {line fields}, fields split at white
# space after continuation lines are joined.
proc vt::loopbreak::parse {path} {
    if {![file isfile $path]} {
        error "missing: no netlist file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "garbled: the netlist '$path' is empty"
    }

    # Join continuation lines
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[regexp {[;$]} $trimmed]} {
            error "garbled: line $number of '$path' holds an inline comment"
        }
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $cards]} {
                error "garbled: line $number of '$path' continues no card"
            }
            lset cards end 1 [concat [lindex $cards end 1] \
                [regexp -all -inline {\S+} [string range $trimmed 1 end]]]
            continue
        }
        lappend cards [list $number [regexp -all -inline {\S+} $trimmed]]
    }

    # Sort the cards into subcircuits
    set subckts [dict create]
    set body [dict create]
    set open ""
    set ended 0
    foreach card $cards {
        lassign $card number fields
        set keyword [string tolower [lindex $fields 0]]
        if {$ended} {
            error "garbled: line $number of '$path' follows .end"
        }
        switch -- $keyword {
            .subckt {
                if {$open ne ""} {
                    error "garbled: line $number of '$path' opens a subcircuit inside '[dict get $subckts $open name]'"
                }
                set name [lindex $fields 1]
                set ports [lrange $fields 2 end]
                if {$name eq ""} {
                    error "garbled: line $number of '$path' opens a subcircuit with no name"
                }
                if {[lsearch -glob $ports *=*] >= 0} {
                    error "garbled: line $number of '$path' gives subcircuit '$name' parameters"
                }
                set open [string tolower $name]
                if {[dict exists $subckts $open]} {
                    error "garbled: line $number of '$path' defines subcircuit '$name' a second time"
                }
                if {[llength [lsort -unique [string tolower $ports]]] != [llength $ports]} {
                    error "garbled: line $number of '$path' names a port of '$name' twice"
                }
                dict set subckts $open [dict create name $name ports $ports]
                dict set body $open {}
            }
            .ends {
                if {$open eq ""} {
                    error "garbled: line $number of '$path' ends no subcircuit"
                }
                set name [lindex $fields 1]
                if {$name ne "" && [string tolower $name] ne $open} {
                    error "garbled: line $number of '$path' ends '$name' inside '[dict get $subckts $open name]'"
                }
                set open ""
            }
            .end {
                if {$open ne ""} {
                    error "garbled: line $number of '$path' ends the netlist inside '[dict get $subckts $open name]'"
                }
                set ended 1
            }
            default {
                if {$open eq ""} {
                    error "garbled: line $number of '$path' is outside every subcircuit"
                }
                dict lappend body $open $card
            }
        }
    }
    if {$open ne ""} {
        error "garbled: subcircuit '[dict get $subckts $open name]' of '$path' has no .ends"
    }
    dict for {key cards} $body {
        dict set subckts $key cards $cards
    }
    return $subckts
}

# Split one card of a subcircuit into an element
#
# An element is a dict of kind (mos, kit, sub or plain), name, nodes and
# tail, the fields after the nodes as written.
proc vt::loopbreak::element {subckts card path} {
    variable plain
    variable mos
    variable kit
    lassign $card number fields
    set name [lindex $fields 0]
    set letter [string tolower [string index $name 0]]
    set where "line $number of '$path'"

    if {$letter in $plain} {
        set nodes [lrange $fields 1 2]
        set tail [lrange $fields 3 end]
        if {[llength $nodes] != 2 || ($letter in {r c} && ![llength $tail])} {
            error "garbled: $where is an incomplete element '$name'"
        }
        return [dict create kind plain name $name nodes $nodes tail $tail]
    }
    if {$letter ne "x"} {
        error "garbled: $where is not a subcircuit instance or an R, C, V or I element"
    }

    if {[lsearch -regexp $fields {^=|=$}] >= 0} {
        error "garbled: $where splits a parameter at its equals sign"
    }

    # Find the model, the last field before the parameters
    set last [expr {[llength $fields] - 1}]
    while {$last > 0 && [string first = [lindex $fields $last]] >= 0} {
        incr last -1
    }
    set model [lindex $fields $last]
    set nodes [lrange $fields 1 $last-1]
    set params [lrange $fields $last+1 end]
    if {$last < 2} {
        error "garbled: $where has no nodes or no model"
    }
    foreach param $params {
        if {![regexp {^[^=]+=[^=]+$} $param]} {
            error "garbled: $where has the parameter '$param'"
        }
    }

    if {[regexp -nocase $kit $model]} {
        set kind [expr {[regexp -nocase $mos $model] ? "mos" : "kit"}]
        if {$kind eq "mos" && [llength $nodes] != 4} {
            error "garbled: $where gives [llength $nodes] nodes to $model, not 4"
        }
        return [dict create kind $kind name $name nodes $nodes tail [concat [list $model] $params]]
    }
    set key [string tolower $model]
    if {![dict exists $subckts $key]} {
        error "garbled: $where places '$model', which is neither a kit device nor a subcircuit of the netlist"
    }
    set ports [dict get $subckts $key ports]
    if {[llength $nodes] != [llength $ports]} {
        error "garbled: $where gives [llength $nodes] nodes to '$model', which has [llength $ports] ports"
    }
    if {[llength $params]} {
        set kind [expr {[lsearch -glob -nocase $params m=*] >= 0 ? "a multiplier" : "parameters"}]
        error "garbled: $where gives $kind to the subcircuit '$model'"
    }
    return [dict create kind sub name $name nodes $nodes tail [list $model]]
}

# Flatten one subcircuit into kit devices and plain elements
#
# Nodes and elements inside an instance take the instance path, joined by
# dots: node XRZ.RA_1, element X.XM3M4.XA1. Ground (0 or gnd) stays global.
# An extracted piece of a port stays a piece of the net outside, so G__7
# in XT on net CTRL becomes CTRL__XT.7. A path name that the top cell
# already uses is refused, since it would short two nets.
proc vt::loopbreak::flatten {subckts cell path {reserved {}} {map {}} {prefix {}} {stack {}}} {
    set key [string tolower $cell]
    if {$key in $stack} {
        error "garbled: subcircuit '$cell' of '$path' places itself"
    }
    lappend stack $key
    set items {}
    foreach card [dict get $subckts $key cards] {
        lappend items [element $subckts $card $path]
    }

    # Reserve the names of the top cell
    if {![llength $prefix]} {
        set reserved [dict create]
        foreach port [dict get $subckts $key ports] {
            dict set reserved [string tolower $port] 1
        }
        foreach item $items {
            dict set reserved [string tolower [dict get $item name]] 1
            foreach node [dict get $item nodes] {
                dict set reserved [string tolower $node] 1
            }
        }
    }

    set elements {}
    foreach item $items {
        # Map the nodes into the cell
        set nodes {}
        foreach node [dict get $item nodes] {
            set lower [string tolower $node]
            if {[dict exists $map $lower]} {
                lappend nodes [dict get $map $lower]
            } elseif {$lower in {0 gnd} || ![llength $prefix]} {
                lappend nodes $node
            } elseif {[regexp {^(.+?)__(.*)$} $node -> base piece]
                    && [dict exists $map [string tolower $base]]} {
                set outer [dict get $map [string tolower $base]]
                lappend nodes [inner $reserved [list "${outer}__[lindex $prefix 0]" \
                    {*}[lrange $prefix 1 end] $piece] $path]
            } else {
                lappend nodes [inner $reserved [concat $prefix [list $node]] $path]
            }
        }
        dict set item nodes $nodes

        if {[dict get $item kind] ne "sub"} {
            if {[llength $prefix]} {
                set name [dict get $item name]
                dict set item name [inner $reserved \
                    [concat [list [string index $name 0]] $prefix [list $name]] $path]
            }
            lappend elements $item
            continue
        }

        # Expand an instance of a subcircuit of the netlist
        set model [lindex [dict get $item tail] 0]
        set ports {}
        foreach port [dict get $subckts [string tolower $model] ports] node $nodes {
            dict set ports [string tolower $port] $node
        }
        lappend elements {*}[flatten $subckts $model $path $reserved $ports \
            [concat $prefix [list [dict get $item name]]] $stack]
    }
    return $elements
}

# A path name inside an instance, refused where the top cell holds it
proc vt::loopbreak::inner {reserved parts path} {
    set name [join $parts .]
    if {[dict exists $reserved [string tolower $name]]} {
        error "garbled: the path name '$name' of '$path' is also a name of the top cell"
    }
    return $name
}

# True where a node is the net or one of its extracted pieces
proc vt::loopbreak::on_net {node net} {
    set node [string tolower $node]
    set net [string tolower $net]
    return [expr {$node eq $net || [string first "${net}__" $node] == 0}]
}

# Break the loop of one net in a flat cell
#
# The result is a dict of the elements with the moved gates on the new node,
# the new node's name, and the names of the moved and the kept devices.
proc vt::loopbreak::cut {elements ports net} {
    set lower [string tolower $net]
    set names {}
    set nodes [dict create]
    foreach port $ports {
        dict set nodes [string tolower $port] 1
    }
    foreach item $elements {
        lappend names [string tolower [dict get $item name]]
        foreach node [dict get $item nodes] {
            dict set nodes [string tolower $node] 1
        }
    }

    # Check the names after flattening
    set unique [lsort -unique $names]
    if {[llength $unique] != [llength $names]} {
        foreach name $unique {
            if {[llength [lsearch -all -exact $names $name]] > 1} {
                error "garbled: two elements are named '$name' after flattening"
            }
        }
    }
    if {![dict exists $nodes $lower]} {
        error "missing: no net '$net' in the cell"
    }
    if {$lower in [string tolower $ports]} {
        error "port: '$net' is a port of the cell, so the bench can break it outside"
    }

    # Pick a free name for the moved gates
    set gates "${net}_gates"
    set count 1
    while {[dict exists $nodes [string tolower $gates]]} {
        incr count
        set gates "${net}_gates$count"
    }

    # Move each gate whose drain and source are off the net
    set moved {}
    set kept {}
    set result {}
    foreach item $elements {
        if {[dict get $item kind] eq "mos"} {
            lassign [dict get $item nodes] drain gate source body
            if {[on_net $gate $net]} {
                if {[on_net $drain $net] || [on_net $source $net]} {
                    lappend kept [dict get $item name]
                } else {
                    dict set item nodes [list $drain $gates $source $body]
                    lappend moved [dict get $item name]
                }
            }
        }
        lappend result $item
    }
    if {![llength $moved]} {
        error "nogate: no MOS gate on '$net' has its drain and source off the net\
            ([llength $kept] device(s) with a gate on it make the net)"
    }
    return [dict create elements $result gates $gates moved $moved kept $kept]
}

# Write a file whole, through a temporary file beside it
proc vt::loopbreak::write_whole {path text} {
    set folder [file dirname [file normalize $path]]
    if {![file isdirectory $folder]} {
        error "missing: no folder '$folder' for the output"
    }
    set channel [file tempfile scratch [file join $folder .loopbreak]]
    try {
        puts -nonewline $channel $text
        close $channel
        file rename -force $scratch $path
    } on error {message options} {
        catch {close $channel}
        file delete -force $scratch
        return -options $options $message
    }
}

# Break CELL of NETLIST at NET and write the flat result to OUTPUT
proc vt::loopbreak::run {netlist cell net output} {
    set subckts [parse $netlist]
    set key [string tolower $cell]
    if {![dict exists $subckts $key]} {
        error "missing: no subcircuit '$cell' in '$netlist'"
    }
    set ports [dict get $subckts $key ports]
    set name [dict get $subckts $key name]
    set broken [cut [flatten $subckts $name $netlist] $ports $net]
    set gates [dict get $broken gates]

    # Write the cell with the two probe ports
    set lines [list "* $name broken at $net, written by tools/loopbreak.tcl from [file tail $netlist]" \
        "* [llength [dict get $broken moved]] gate(s) moved to $gates,\
            [llength [dict get $broken kept]] device(s) on $net kept whole" \
        [join [concat [list .subckt $name] $ports [list $gates $net]]]]
    foreach item [dict get $broken elements] {
        lappend lines [join [concat [list [dict get $item name]] [dict get $item nodes] [dict get $item tail]]]
    }
    lappend lines ".ends $name"
    write_whole $output [join $lines \n]\n
    return [dict create gates $gates moved [dict get $broken moved] kept [dict get $broken kept]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/loopbreak.tcl NETLIST CELL NET OUTPUT"
        exit 1
    }
    lassign $argv netlist cell net output
    if {[catch {vt::loopbreak::run $netlist $cell $net $output} result]} {
        puts stderr $result
        exit 1
    }
    puts "loopbreak: $cell at $net: [llength [dict get $result moved]] gate(s) moved to\
        [dict get $result gates], [llength [dict get $result kept]] device(s) kept whole, wrote $output"
}
