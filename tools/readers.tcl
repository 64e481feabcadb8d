# Readers of flat cell files

namespace eval vt::read {
    # internal unit of a flat .mag and .ext, in um
    variable grid 0.005

    # Magic's sky130A extraction reports the res_high_po body length, and the
    # device length adds the 0.08 um of resistor marker that reaches into
    # each contact head (l=l+0.16 in the device rules of sky130A.tech).
    variable res_length_offset 0.16

    # records that Magic writes into every .ext
    variable ext_required {timestamp version tech scale resistclasses substrate}

    # Resist class of the tap, counted from 0 in the order of the
    # resistclasses record. The extract style ngspice of sky130A.tech lists
    # 24 classes, (*mvndiff,mvnsd) seventh and (*mvpdiff,*mvpsd) eighth.
    variable tap_class {n 6 p 7}
    variable classes 24

    # tap width of a guard ring (tile/ring.tcl)
    variable ring_tap 0.41

    # keywords of a flat .ext that the layout check reads or may skip
    variable ext_keywords {timestamp version tech style scale resistclasses parameters
        port node substrate device cap merge equiv killnode attr subcap}
}

# Read a whole file, refusing a missing or empty one
proc vt::read::slurp {path what} {
    if {![file isfile $path]} {
        error "missing: no $what file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "empty: the $what file '$path' holds nothing"
    }
    return $text
}

# Refuse a file whose last line has no newline, the mark of a cut-off write
proc vt::read::whole {text path} {
    if {[string index $text end] ne "\n"} {
        error "truncated: the last line of '$path' has no newline"
    }
}

# Device kind of a model name
proc vt::read::kind {model} {
    switch -glob -- $model {
        *fet_* { return fet }
        *cap_mim_* { return cap }
        *res_high_po* { return res }
    }
    error "unsupported: model '$model' is not a MOS, MIM or res_high_po device"
}

# Read a .ext file into a list of line numbers and records
#
# Every line that is not blank gives a pair. A line that is not a list of
# fields or that starts with a keyword not in keywords fails. So does a
# file cut short: a last line without a newline, a missing header or
# substrate record, or a node or substrate record with fewer area and
# perimeter values than two for each entry of the resistclasses record.
proc vt::read::ext_records {path keywords} {
    variable ext_required
    set text [slurp $path extraction]
    whole $text $path

    set records {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "garbled: line $number of '$path' is not a list of fields"
        }
        set keyword [lindex $line 0]
        if {$keyword ni $keywords} {
            error "garbled: line $number of '$path' starts with unknown '$keyword'"
        }
        if {$keyword eq "substrate" && [dict exists $seen substrate]} {
            error "garbled: line $number of '$path' is a second substrate record"
        }
        dict lappend seen $keyword $number $line
        lappend records $number $line
    }

    # Require the header and substrate records
    foreach keyword $ext_required {
        if {![dict exists $seen $keyword]} {
            error "truncated: '$path' has no $keyword record"
        }
    }

    # Check two values for each resist class on every node
    set classes [expr {[llength [lindex [dict get $seen resistclasses] 1]] - 1}]
    foreach keyword {node substrate} {
        if {![dict exists $seen $keyword]} {
            continue
        }
        foreach {number line} [dict get $seen $keyword] {
            set values [lrange $line 7 end]
            set message "line $number of '$path' holds [llength $values] area and perimeter\
                values, not two for each of the $classes resist classes"
            if {[llength $values] < 2 * $classes} {
                error "truncated: $message"
            }
            if {[llength $values] > 2 * $classes} {
                error "garbled: $message"
            }
            foreach value $values {
                if {![string is integer -strict $value] || $value < 0} {
                    error "garbled: line $number of '$path' has the area or perimeter '$value'"
                }
            }
        }
    }
    return $records
}

# Internal units (5 nm) in one unit of a .mag with the given magscale
#
# Magic writes in lambda (10 nm) unless magscale says otherwise.
proc vt::read::scale_factor {scale} {
    lassign $scale numerator denominator
    if {[llength $scale] != 2
            || ![string is integer -strict $numerator] || ![string is integer -strict $denominator]
            || $numerator < 1 || $denominator < 1 || (2 * $numerator) % $denominator != 0} {
        error "scale: the layout has magscale '$scale', which is not a whole number of 5 nm steps"
    }
    return [expr {2 * $numerator / $denominator}]
}

# Parse a flat .mag into layer rectangles and port labels, in internal units
proc vt::read::mag {path} {
    set text [slurp $path layout]
    whole $text $path
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines end]] ne "<< end >>"} {
        error "truncated: '$path' does not end in '<< end >>'"
    }

    set rects [dict create]
    set ports {}
    set raw {}
    set layer ""
    set tech ""
    set scale {1 1}
    set timestamp ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[catch {llength $line}]} {
            error "garbled: line $number of '$path' cannot be read"
        }
        set keyword [lindex $line 0]
        switch -- $keyword {
            magic {}
            tech { set tech [lindex $line 1] }
            magscale { set scale [lrange $line 1 end] }
            timestamp {
                set timestamp [lindex $line 1]
                if {[llength $line] != 2 || ![string is integer -strict $timestamp]} {
                    error "garbled: line $number of '$path' is not a timestamp"
                }
            }
            rect {
                if {$layer eq "" || $layer in {labels end}
                        || [llength $line] != 5
                        || ![string is integer -strict [lindex $line 1]]
                        || ![string is integer -strict [lindex $line 2]]
                        || ![string is integer -strict [lindex $line 3]]
                        || ![string is integer -strict [lindex $line 4]]} {
                    error "garbled: line $number of '$path' is not a rectangle of a layer"
                }
                lappend raw [list $layer {*}[lrange $line 1 4]]
            }
            flabel - rlabel {
                set label [lindex $line end]
            }
            port {
                if {![info exists label]} {
                    error "garbled: line $number of '$path' makes a port of no label"
                }
                lappend ports $label
            }
            string {}
            use {
                error "not flat: line $number of '$path' places a subcell"
            }
            default {
                error "garbled: line $number of '$path' starts with unknown '$keyword'"
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "tech: the layout is for '$tech', not sky130A"
    }
    if {$timestamp eq ""} {
        error "garbled: '$path' has no timestamp"
    }

    set factor [scale_factor $scale]
    foreach item $raw {
        lassign $item layer x1 y1 x2 y2
        dict lappend rects $layer [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
            [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
    }
    return [dict create rects $rects ports $ports timestamp $timestamp]
}

# Parse a flat .ext into ports, devices, nets and net aliases
proc vt::read::ext {path} {
    variable ext_keywords
    variable grid
    set nets {}
    set nodes {}
    set substrate ""
    set devices {}
    set aliases [dict create]
    set tech ""
    set unit ""
    set timestamp ""
    foreach {number line} [ext_records $path [concat $ext_keywords use]] {
        set keyword [lindex $line 0]
        if {$keyword eq "use"} {
            error "not flat: line $number of '$path' places a subcell"
        }
        switch -- $keyword {
            timestamp {
                set timestamp [lindex $line 1]
                if {[llength $line] != 2 || ![string is integer -strict $timestamp]} {
                    error "garbled: line $number of '$path' is not a timestamp"
                }
            }
            tech { set tech [lindex $line 1] }
            scale {
                set unit [expr {[lindex $line 3] * 1e-8}]
            }
            port { lappend nets [lindex $line 1] }
            node {
                lappend nets [lindex $line 1]
                lappend nodes [lindex $line 1]
            }
            substrate {
                lappend nets [lindex $line 1]
                set substrate [lindex $line 1]
            }
            merge - equiv {
                dict lappend aliases [lindex $line 1] [lindex $line 2]
            }
            device {
                lappend devices [ext_device $line $number $path]
            }
        }
    }
    if {$tech ne "sky130A"} {
        error "tech: the extraction is for '$tech', not sky130A"
    }
    if {$unit eq "" || abs($unit - $grid) > 1e-12} {
        error "scale: the extraction unit is '$unit' um, not $grid um"
    }
    return [dict create nets $nets nodes $nodes substrate $substrate devices $devices \
        aliases $aliases timestamp $timestamp]
}

# Kind and inner box of a ring name, the box in 5 nm units
#
# The name must be spelled as the generator spells it, such as
# vt_ring_p_x10_y6 or vt_ring_n_x37p3_y12p55 (p for the decimal point).
proc vt::read::ring_size {cell} {
    set usage "name: '$cell' is not a ring name such as vt_ring_p_x10_y6 or vt_ring_n_x37p3_y12p55"
    if {![regexp {^vt_ring_([np])_x([0-9]+(?:p[0-9]+)?)_y([0-9]+(?:p[0-9]+)?)$} $cell \
            -> kind width height]} {
        error $usage
    }
    set box {}
    foreach tag [list $width $height] {
        scan [string map {p .} $tag] %f value
        set units [expr {round($value * 200)}]
        set text [string trimright [format %.3f [expr {$units / 200.0}]] 0]
        if {[string map {. p} [string trimright $text .]] ne $tag} {
            error $usage
        }
        lappend box $units
    }
    return [list $kind {*}$box]
}

# Area and perimeter of the tap of one kind in a node or substrate record
#
# Both are in 5 nm units. The record's values follow the resist classes, a
# pair for each, after the name, resistance, capacitance, point and type.
proc vt::read::tap_size {record kind} {
    variable tap_class
    set index [expr {7 + 2 * [dict get $tap_class $kind]}]
    return [lrange $record $index [expr {$index + 1}]]
}

# One device record of a .ext
proc vt::read::ext_device {line number path} {
    variable grid
    variable res_length_offset
    lassign $line keyword type model x1 y1 x2 y2
    if {![string is integer -strict $x1] || ![string is integer -strict $y1]} {
        error "garbled: line $number of '$path' has no device position"
    }
    set rest [lrange $line 7 end]

    # Read the parameters, then the substrate and the terminals
    set params [dict create]
    while {[llength $rest] && [regexp {^([a-z]+)=(.*)$} [lindex $rest 0] -> name value]} {
        dict set params $name $value
        set rest [lrange $rest 1 end]
    }
    set terminals {}
    foreach {name length attributes} [lrange $rest 1 end] {
        lappend terminals $name
    }
    if {[llength [lrange $rest 1 end]] % 3 != 0} {
        error "garbled: line $number of '$path' has a broken terminal list"
    }

    set kind [kind $model]
    set expected [dict get {msubckt {fet 3} csubckt {cap 2} rsubckt {res 3}} $type]
    if {[lindex $expected 0] ne $kind || [llength $terminals] != [lindex $expected 1]} {
        error "garbled: line $number of '$path' is a $type record of $model with\
            [llength $terminals] terminals"
    }
    foreach name {w l} {
        if {[dict exists $params $name] && ![string is double -strict [dict get $params $name]]} {
            error "garbled: line $number of '$path' has $name='[dict get $params $name]'"
        }
    }
    set device [dict create kind $kind model $model x $x1 y $y1]
    switch -- $kind {
        fet {
            dict set device gate [lindex $terminals 0]
            dict set device ends [lsort [lrange $terminals 1 2]]
            dict set device w [expr {[dict get $params w] * $grid}]
            dict set device l [expr {[dict get $params l] * $grid}]
        }
        cap {
            dict set device gate [lindex $terminals 0]
            dict set device ends [list [lindex $terminals 1]]
            dict set device w [expr {[dict get $params w] * $grid}]
            dict set device l [expr {[dict get $params l] * $grid}]
        }
        res {
            # the first terminal is the resistor body, which no wire reaches
            dict set device gate ""
            dict set device ends [lsort [lrange $terminals 1 2]]
            dict set device w ""
            dict set device l [expr {[dict get $params l] * $grid + $res_length_offset}]
        }
    }
    return $device
}

# Parse a generated netlist into its name, ports and devices
proc vt::read::spice {path} {
    set text [slurp $path netlist]
    set name ""
    set ports ""
    set devices {}
    set number 0
    set ended 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            if {$ports ne ""} {
                error "garbled: line $number of '$path' opens a second subcircuit"
            }
            set name [lindex $line 1]
            set ports [lrange $line 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            set ended 1
            continue
        }
        if {[string index $keyword 0] ne "x" || $ports eq "" || $ended} {
            error "garbled: line $number of '$path' is not a device of the subcircuit"
        }
        lappend devices [spice_device $line $number $path]
    }
    if {$ports eq "" || !$ended} {
        error "garbled: '$path' holds no whole subcircuit"
    }
    return [dict create name $name ports $ports devices $devices]
}

# One instance line of the netlist
proc vt::read::spice_device {line number path} {
    set fields [lrange $line 1 end]
    set params [dict create]
    while {[llength $fields] && [regexp {^([a-z]+)=(.*)$} [lindex $fields end] -> name value]} {
        dict set params $name $value
        set fields [lrange $fields 0 end-1]
    }
    if {[dict exists $params m]} {
        error "multiplier: line $number of '$path' carries m="
    }
    set model [lindex $fields end]
    set nets [lrange $fields 0 end-1]
    set kind [kind $model]
    set counts {fet 4 cap 2 res 3}
    if {[llength $nets] != [dict get $counts $kind]} {
        error "garbled: line $number of '$path' gives [llength $nets] nets to $model"
    }
    foreach name {w l} {
        if {[dict exists $params $name] && ![string is double -strict [dict get $params $name]]} {
            error "garbled: line $number of '$path' has $name='[dict get $params $name]'"
        }
    }
    set device [dict create kind $kind model $model]
    switch -- $kind {
        fet {
            lassign $nets drain gate source
            dict set device gate $gate
            dict set device ends [lsort [list $drain $source]]
            dict set device drain $drain
            dict set device w [dict get $params w]
            dict set device l [dict get $params l]
        }
        cap {
            dict set device gate [lindex $nets 0]
            dict set device ends [list [lindex $nets 1]]
            dict set device w [dict get $params w]
            dict set device l [dict get $params l]
        }
        res {
            dict set device gate ""
            dict set device ends [lsort [lrange $nets 0 1]]
            dict set device w ""
            dict set device l [dict get $params l]
        }
    }
    return $device
}
