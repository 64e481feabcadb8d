# Block check of the op-amp layout

namespace eval vt::blockcheck {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # a use of one of these cells is a primitive instance
    variable primitive_pattern {^vt_(pair|mirror|caparray|resarray)_}

    # layers of a .mag that Magic keeps for itself and that hold no mask shape
    variable marker_layers {checkpaint error_p error_s error_ps}

    # a device centroid must lie closer than this to the axis, in grid steps
    variable axis_limit 1

    # the op-amp's instance table and the way from sizes.tcl to cell names
    variable schematic_writer [file join $root blocks opamp schematic.tcl]
}

source [file join $vt::blockcheck::here layoutcheck.tcl]
source $vt::blockcheck::schematic_writer
schematic::load_tiles

# Raise an error that names the input it comes from
proc vt::blockcheck::refuse {input message} {
    return -code error -errorcode [list BLOCKCHECK $input] "$input: $message"
}

# Transform a point of a subcell into its parent, as Magic does
proc vt::blockcheck::transform_point {transform x y} {
    lassign $transform a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

# Transform a rectangle of a subcell into its parent
proc vt::blockcheck::transform_rect {transform rect} {
    lassign $rect x1 y1 x2 y2
    lassign [transform_point $transform $x1 $y1] ax ay
    lassign [transform_point $transform $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Box of a use in its parent, every element of an array included
#
# Array elements step by xsep and ysep in the child's coordinates, towards
# the sign of the step, before the transform applies.
proc vt::blockcheck::use_rect {use} {
    lassign [dict get $use box] x1 y1 x2 y2
    if {[dict get $use array] ne ""} {
        lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
        set dx [expr {abs($xsep * ($xhi - $xlo))}]
        set dy [expr {abs($ysep * ($yhi - $ylo))}]
        if {$xsep < 0} {
            set x1 [expr {$x1 - $dx}]
        } else {
            set x2 [expr {$x2 + $dx}]
        }
        if {$ysep < 0} {
            set y1 [expr {$y1 - $dy}]
        } else {
            set y2 [expr {$y2 + $dy}]
        }
    }
    return [transform_rect [dict get $use transform] [list $x1 $y1 $x2 $y2]]
}

# Integers of a record, refused when any field is not one
proc vt::blockcheck::integers {line count number path} {
    set values [lrange $line 1 end]
    if {[llength $values] != $count} {
        refuse layout "garbled: line $number of '$path' holds [llength $values] values\
            after [lindex $line 0], not $count"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            refuse layout "garbled: line $number of '$path' has '$value' in its [lindex $line 0]"
        }
    }
    return $values
}

# Refuse a transform that is not one of Magic's eight orientations
proc vt::blockcheck::check_transform {values number path} {
    lassign $values a b c d e f
    foreach value [list $a $b $d $e] {
        if {$value ni {-1 0 1}} {
            refuse layout "garbled: line $number of '$path' is not a Manhattan transform"
        }
    }
    if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a * $e - $b * $d) != 1} {
        refuse layout "garbled: line $number of '$path' is not a Manhattan transform"
    }
}

# Finish one use record, which must hold a transform and a box
proc vt::blockcheck::close_use {use path} {
    foreach field {transform box} {
        if {[dict get $use $field] eq ""} {
            refuse layout "garbled: the use [dict get $use id] of [dict get $use cell] on\
                line [dict get $use line] of '$path' has no $field"
        }
    }
    lassign [dict get $use box] x1 y1 x2 y2
    if {$x1 > $x2 || $y1 > $y2} {
        refuse layout "garbled: the use [dict get $use id] on line [dict get $use line]\
            of '$path' has an inverted box"
    }
    return $use
}

# Read a top cell's uses and bounding box
#
# Coordinates are returned in internal units (5 nm), whatever the file's
# magscale, so they compare with a flat cell read by vt::read::mag.
proc vt::blockcheck::read_top {path} {
    variable marker_layers
    if {[catch {vt::read::slurp $path layout} text]} {
        refuse layout $text
    }
    if {[catch {vt::read::whole $text $path} message]} {
        refuse layout $message
    }
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        refuse layout "garbled: '$path' does not begin with the line magic"
    }
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        refuse layout "truncated: '$path' does not end in '<< end >>'"
    }

    set tech ""
    set scale {1 1}
    set timestamp ""
    set section ""
    set use ""
    set uses {}
    set rects {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            refuse layout "garbled: line $number of '$path' cannot be read"
        }
        set keyword [lindex $line 0]

        # Close the open use at the first line that is not part of it
        if {$use ne "" && $keyword ni {array timestamp transform box}} {
            lappend uses [close_use $use $path]
            set use ""
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        switch -- $keyword {
            magic {}
            tech { set tech [lindex $line 1] }
            magscale { set scale [lrange $line 1 end] }
            timestamp {
                set value [lindex [integers $line 1 $number $path] 0]
                if {$use ne ""} {
                    continue
                }
                set timestamp $value
            }
            rect {
                if {$section eq "" || $section in {labels properties end}} {
                    refuse layout "garbled: line $number of '$path' is a rectangle of no layer"
                }
                set values [integers $line 4 $number $path]
                if {$section ni $marker_layers} {
                    lappend rects $values
                }
            }
            use {
                if {[llength $line] < 3 || [llength $line] > 4} {
                    refuse layout "garbled: line $number of '$path' is not 'use CELL ID'"
                }
                # Magic marks a locked use with an asterisk before its name
                set id [string trimleft [lindex $line 2] *]
                set use [dict create cell [lindex $line 1] id $id line $number \
                    array "" transform "" box ""]
            }
            array - transform - box {
                if {$use eq ""} {
                    refuse layout "garbled: line $number of '$path' has a $keyword outside a use"
                }
                if {[dict get $use $keyword] ne ""} {
                    refuse layout "garbled: line $number of '$path' is a second $keyword of\
                        the use [dict get $use id]"
                }
                set count [dict get {array 6 transform 6 box 4} $keyword]
                set values [integers $line $count $number $path]
                if {$keyword eq "transform"} {
                    check_transform $values $number $path
                }
                dict set use $keyword $values
            }
            flabel - rlabel - port - string {}
            default {
                refuse layout "garbled: line $number of '$path' starts with unknown '$keyword'"
            }
        }
    }
    if {$tech ne "sky130A"} {
        refuse layout "tech: the layout is for '$tech', not sky130A"
    }
    if {$timestamp eq ""} {
        refuse layout "garbled: '$path' has no timestamp"
    }
    if {[catch {vt::read::scale_factor $scale} factor]} {
        refuse layout $factor
    }
    if {![llength $uses]} {
        refuse layout "no use: '$path' places no cell"
    }

    # Bounding box of the paint and every use, in internal units
    foreach use $uses {
        lappend rects [use_rect $use]
    }
    set box [list \
        [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]] \
        [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]] \
        [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]] \
        [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]]
    set box [lmap value $box {expr {$value * $factor}}]
    set scaled {}
    foreach use $uses {
        lassign [dict get $use transform] a b c d e f
        dict set use transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
        lappend scaled $use
    }
    return [dict create name [file rootname [file tail $path]] uses $scaled box $box \
        timestamp $timestamp]
}

# Primitive uses of a top cell
proc vt::blockcheck::primitives {top} {
    variable primitive_pattern
    return [lsearch -all -inline -regexp -index 1 \
        [lmap use [dict get $top uses] {list [dict get $use id] [dict get $use cell] $use}] \
        $primitive_pattern]
}

# Read the X instances of the op-amp subcircuit, as {ID CELL} in order
proc vt::blockcheck::read_schematic {path} {
    if {[catch {vt::read::slurp $path schematic} text]} {
        refuse schematic $text
    }
    set instances {}
    set seen [dict create]
    set inside 0
    set ended 0
    set number 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line}]} {
            refuse schematic "garbled: line $number of '$path' cannot be read"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt" && [lindex $line 1] eq "opamp"} {
            if {$inside || $ended} {
                refuse schematic "garbled: line $number of '$path' opens a second subcircuit opamp"
            }
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            set ended 1
            continue
        }
        if {[string index $keyword 0] ne "x"} {
            refuse schematic "garbled: line $number of '$path' is not an instance of a primitive"
        }
        set fields [lsearch -all -inline -not -glob [lrange $line 1 end] *=*]
        if {![llength $fields]} {
            refuse schematic "garbled: line $number of '$path' names no subcircuit"
        }
        set id [lindex $line 0]
        if {[dict exists $seen $id]} {
            refuse schematic "garbled: line $number of '$path' is a second instance $id"
        }
        dict set seen $id 1
        lappend instances [list $id [lindex $fields end]]
    }
    if {$inside} {
        refuse schematic "garbled: '$path' does not end the subcircuit opamp"
    }
    if {!$ended} {
        refuse schematic "garbled: '$path' holds no subcircuit opamp"
    }
    return $instances
}

# Cell that sizes.tcl gives each instance of the schematic writer's table
#
# Each value holds the entry, and either its spec and cell or the problem
# that keeps it from having one.
proc vt::blockcheck::expected_cells {path} {
    if {[catch {schematic::read_sizes $path} sizes]} {
        refuse sizes $sizes
    }
    set result [dict create]
    foreach instance $schematic::instances {
        lassign $instance id entry primitive
        if {[catch {schematic::placement $sizes $entry} placement]} {
            dict set result $id [dict create entry $entry problem $placement]
            continue
        }
        if {[dict get $placement primitive] ne $primitive} {
            dict set result $id [dict create entry $entry problem "the entry $entry is a\
                [dict get $placement primitive], not a $primitive"]
            continue
        }
        dict set result $id [dict create entry $entry spec [dict get $sizes $entry] \
            cell [dict get $placement name]]
    }
    return $result
}

# Compare the layout's primitive instances with the schematic and sizes.tcl
proc vt::blockcheck::compare {primitives schematic expected} {
    set layout [dict create]
    set errors {}
    foreach item $primitives {
        lassign $item id cell use
        dict lappend layout $id $cell
        if {[dict get $use array] ne ""} {
            lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
            set count [expr {(abs($xhi - $xlo) + 1) * (abs($yhi - $ylo) + 1)}]
            lappend errors "$id: used twice: the layout places $id as an array of $count"
        }
    }
    set drawn [dict create {*}[concat {*}$schematic]]
    set ids [concat [lmap item $schematic {lindex $item 0}] [dict keys $expected] \
        [dict keys $layout]]

    foreach id [lsort -unique $ids] {
        set cells [expr {[dict exists $layout $id] ? [dict get $layout $id] : {}}]
        set wanted [expr {[dict exists $drawn $id] ? [dict get $drawn $id] : ""}]
        if {[llength $cells] > 1} {
            lappend errors "$id: used twice: the layout places $id [llength $cells] times\
                ([join $cells {, }])"
        }
        if {![llength $cells] && $wanted ne ""} {
            lappend errors "$id: missing: the schematic places $wanted, but the layout has no\
                use $id"
        }
        if {[llength $cells] && $wanted eq ""} {
            lappend errors "$id: extra: the layout places [lindex $cells 0] as $id, but the\
                schematic has no instance $id"
        }
        if {![dict exists $expected $id]} {
            if {$wanted ne ""} {
                lappend errors "$id: no size: the schematic places $wanted as $id, but the\
                    schematic writer's table has no instance $id"
            }
            continue
        }
        set entry [dict get $expected $id entry]
        if {![llength $cells] && $wanted eq ""} {
            lappend errors "$id: missing: sizes.tcl sizes $id ($entry), but neither the\
                schematic nor the layout places it"
            continue
        }
        if {[dict exists $expected $id problem]} {
            lappend errors "$id: sizes: [dict get $expected $id problem]"
            continue
        }
        set cell [dict get $expected $id cell]
        set source "sizes.tcl gives $cell for $entry {[dict get $expected $id spec]}"
        foreach placed [lsort -unique $cells] {
            if {$placed ne $cell} {
                lappend errors "$id: size: the layout places $placed, but $source"
            }
        }
        if {$wanted ne "" && $wanted ne $cell} {
            lappend errors "$id: size: the schematic places $wanted, but $source"
        }
    }
    return $errors
}

# Name of a matched group by its device letter, such as A for DA, CAT or RA_P
proc vt::blockcheck::device_name {key} {
    set ports [lrange $key 2 end]
    foreach port $ports {
        if {[regexp {^D([A-Z])$|^C([A-Z])[TB]$|^R([A-Z])_[PN]$} $port -> a b c]} {
            return "device $a$b$c ([join $ports])"
        }
    }
    return "device of [join $ports]"
}

# Centroid of every device of the axis instances against the axis
#
# groups holds the matched groups of each instance from the layout check,
# in the cell's own internal units. The axis is the vertical line through
# the centre of the top cell's box, kept doubled so it stays whole. A
# device passes when its centroid is less than one grid step from it.
# Returns the errors and the farthest distance of any device, in internal
# units, with its instance and device.
proc vt::blockcheck::check_axis {top groups axis} {
    variable axis_limit
    lassign [dict get $top box] x1 y1 x2 y2
    set doubled [expr {$x1 + $x2}]
    set errors {}
    set farthest [list -1 "" ""]
    foreach id $axis {
        set uses [lsearch -all -inline -index 0 -exact [primitives $top] $id]
        if {![llength $uses]} {
            lappend errors "$id: axis: not measured, because the layout does not place $id"
            continue
        }
        if {![dict exists $groups $id]} {
            lappend errors "$id: axis: not measured, because its layout check did not run"
            continue
        }
        foreach item $uses {
            set use [lindex $item 2]
            if {[dict get $use array] ne ""} {
                lappend errors "$id: axis: not measured, because $id is placed as an array"
                continue
            }
            set devices [lsort -index 0 [lmap {key info} [dict get $groups $id] {
                list [device_name $key] $info
            }]]
            foreach measured $devices {
                lassign $measured device info
                lassign [transform_point [dict get $use transform] \
                    [dict get $info x] [dict get $info y]] x
                set distance [expr {abs(2 * $x - $doubled) / 2.0}]
                if {$distance > [lindex $farthest 0]} {
                    set farthest [list $distance $id $device]
                }
                # Centroids are means, so a distance of exactly one step may carry rounding
                if {$distance >= $axis_limit - 1e-9} {
                    set side [expr {2 * $x > $doubled ? "right" : "left"}]
                    lappend errors "$id: off-centre: $device has its centroid at x = [um $x] um\
                        in the op-amp, [um $distance] um $side of the axis at x =\
                        [um [expr {$doubled / 2.0}]] um"
                }
            }
        }
    }
    return [list $errors $farthest]
}

# Format internal units in um
proc vt::blockcheck::um {units} {
    return [format %.4f [expr {$units * $vt::read::grid}]]
}

# Layout check of every primitive instance on its flat cell
#
# The netlist is written from the spec that sizes.tcl gives the instance,
# or, for a cell that sizes.tcl does not give it, from the spec that the
# cell's own name reads back, so the cell is still checked while its size
# is reported. Returns the errors, a report line for each instance and the
# matched groups of each instance that was checked.
proc vt::blockcheck::check_cells {primitives expected flat spice} {
    set errors {}
    set report {}
    set groups [dict create]
    set results [dict create]
    foreach item $primitives {
        lassign $item id cell
        if {[dict exists $results $cell]} {
            set outcome [dict get $results $cell]
        } else {
            set outcome [check_cell $id $cell $expected $flat $spice]
            dict set results $cell $outcome
        }
        lassign $outcome status result
        if {$status ne "ok"} {
            lappend errors "$id: $result"
            lappend report "$id $cell: not checked"
            continue
        }
        foreach message [dict get $result errors] {
            lappend errors "$id: $message"
        }
        dict set groups $id [dict get $result groups]
        set devices [llength [dict get $result layout devices]]
        set verdict [expr {[llength [dict get $result errors]]
            ? "[llength [dict get $result errors]] errors"
            : "counts, centroids, dummies and ring pass"}]
        lappend report "$id $cell: $devices devices in [dict size [dict get $result groups]]\
            matched groups, $verdict"
    }
    return [list $errors $report $groups]
}

# Write the netlist of one cell and run the layout check on it
proc vt::blockcheck::check_cell {id cell expected flat spice} {
    if {[dict exists $expected $id cell] && [dict get $expected $id cell] eq $cell} {
        set spec [dict get $expected $id spec]
    } elseif {[catch {vt::cellname::spec $cell} spec]} {
        return [list failed $spec]
    }
    if {[catch {
        set path [vt::netlist::write [vt::place::entry $spec] $spice]
        vt::layoutcheck::analyse [file join $flat $cell.mag] [file join $flat $cell.ext] $path
    } result]} {
        return [list failed $result]
    }
    return [list ok $result]
}

# Run every check of the block, returning its report and errors
proc vt::blockcheck::run {top_path schematic_path sizes_path flat spice axis} {
    set known [lmap instance $schematic::instances {lindex $instance 0}]
    foreach id $axis {
        if {$id ni $known} {
            refuse usage "the axis instance $id is not an instance of the op-amp"
        }
    }
    set top [read_top $top_path]
    set schematic [read_schematic $schematic_path]
    set expected [expected_cells $sizes_path]

    # Take the primitives in the order of the schematic writer's table
    set placed [primitives $top]
    set primitives {}
    foreach id $known {
        lappend primitives {*}[lsearch -all -inline -index 0 -exact $placed $id]
    }
    foreach item $placed {
        if {[lindex $item 0] ni $known} {
            lappend primitives $item
        }
    }

    set report [list "[dict get $top name]: [llength $primitives] primitive instances and\
        [expr {[llength [dict get $top uses]] - [llength $primitives]}] other uses,\
        [llength $schematic] instances in the schematic"]
    set errors [compare $primitives $schematic $expected]
    lassign [check_cells $primitives $expected $flat $spice] cell_errors cell_report groups
    lappend errors {*}$cell_errors
    lappend report {*}$cell_report
    lassign [check_axis $top $groups $axis] axis_errors farthest
    lappend errors {*}$axis_errors

    lassign [dict get $top box] x1 y1 x2 y2
    set line "axis: x = [um [expr {($x1 + $x2) / 2.0}]] um"
    if {[lindex $farthest 0] >= 0} {
        lassign $farthest distance id device
        append line ", the farthest centroid of [llength $axis] instances is $id's\
            $device, [um $distance] um from it"
    }
    lappend report $line
    return [dict create report $report errors $errors]
}

# Flatten and extract every primitive cell that a top cell places
#
# Each cell runs tools/flatten.tcl in Magic, given as command words, with
# the top cell's folder as the library. The list of cells is written last,
# so it exists only when every flatten succeeded.
proc vt::blockcheck::flatten {top_path flat command} {
    variable here
    set top [read_top $top_path]
    set cells [lsort -unique [lmap item [primitives $top] {lindex $item 1}]]
    if {![llength $cells]} {
        refuse layout "no primitive: '$top_path' places no primitive cell"
    }
    set list [file join $flat primitives.txt]
    file delete -force $list
    file mkdir [file join $flat log]
    set settings [list VT_MAG [file dirname [file normalize $top_path]] \
        VT_OUT [file normalize $flat]]

    # Magic 8.3 crashes at start-up without HOME, so it gets an empty one
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        set home [file join [file normalize $flat] home]
        file mkdir $home
        lappend settings HOME $home
    }

    set errors {}
    foreach cell $cells {
        puts "flatten $cell"
        set log [file join $flat log $cell.log]
        foreach extension {mag ext} {
            file delete -force [file join $flat $cell.$extension]
        }
        set problem [run_magic [concat $command [list [file join $here flatten.tcl]]] \
            [concat $settings [list VT_CELL $cell]] $log]
        if {$problem eq ""} {
            foreach extension {mag ext} {
                if {![file isfile [file join $flat $cell.$extension]]} {
                    set problem "Magic exited normally but wrote no $cell.$extension"
                    break
                }
            }
        }
        if {$problem ne ""} {
            lappend errors "$cell: $problem"
        }
    }
    if {[llength $errors]} {
        return $errors
    }
    set channel [open $list.partial w]
    puts $channel [join $cells \n]
    close $channel
    file rename -force $list.partial $list
    return {}
}

# Run Magic with some environment variables, its output going to a log
#
# Returns nothing when it exits with 0, else what went wrong with the last
# lines of the log.
proc vt::blockcheck::run_magic {command settings log} {
    set saved [dict create]
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    try {
        set status [catch {exec {*}$command < /dev/null > $log 2>@1} message options]
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    if {!$status} {
        return ""
    }
    set tail ""
    if {[file isfile $log]} {
        set channel [open $log]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set tail [join [lrange $lines end-2 end] " | "]
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { set problem "Magic exited with status [lindex $code 2]" }
        CHILDKILLED { set problem "Magic was killed by [lindex $code 2]" }
        default { set problem "Magic did not run: $message" }
    }
    if {$tail ne ""} {
        append problem " ($tail)"
    }
    return $problem
}

# Command line
proc vt::blockcheck::main {arguments} {
    set usage "tclsh tools/blockcheck.tcl check TOP.mag SCHEMATIC SIZES FLAT SPICE\
        AXIS-INSTANCE... | flatten TOP.mag FLAT MAGIC-COMMAND..."
    set arguments [lassign $arguments command]
    switch -- $command {
        check {
            if {[llength $arguments] < 6} {
                refuse usage $usage
            }
            set result [run {*}[lrange $arguments 0 4] [lrange $arguments 5 end]]
            foreach line [dict get $result report] {
                puts $line
            }
            foreach message [dict get $result errors] {
                puts stderr "error: $message"
            }
            set count [llength [dict get $result errors]]
            if {$count} {
                puts stderr "opamp: the block check failed with $count errors"
                return 1
            }
            puts "opamp: layout, schematic and sizes.tcl hold the same primitives, every\
                primitive passes the layout check, and every axis instance is on the axis"
            return 0
        }
        flatten {
            if {[llength $arguments] < 3} {
                refuse usage $usage
            }
            set errors [flatten [lindex $arguments 0] [lindex $arguments 1] \
                [lrange $arguments 2 end]]
            foreach message $errors {
                puts stderr "error: flatten: $message"
            }
            return [expr {[llength $errors] > 0}]
        }
        default {
            refuse usage $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vt::blockcheck::main $argv} status options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "BLOCKCHECK"} {
            puts stderr "error: $status"
        } else {
            puts stderr "error: crash: [dict get $options -errorinfo]"
        }
        exit 1
    }
    exit $status
}
