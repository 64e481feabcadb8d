# xschem symbols of the tile primitives

namespace eval symbols {
    variable folder [file dirname [file normalize [info script]]]
    variable version "xschem version=3.4.7 file_version=1.2"

    # Symbol, primitive, polarity, device count
    variable kinds {
        {vt_pair_n     pair     n 2}
        {vt_pair_p     pair     p 2}
        {vt_mirror_n2  mirror   n 2}
        {vt_mirror_n3  mirror   n 3}
        {vt_mirror_p2  mirror   p 2}
        {vt_mirror_p3  mirror   p 3}
        {vt_caparray   caparray "" 2}
        {vt_resarray   resarray "" 2}
    }
}

# Format a coordinate without a trailing .0
proc symbols::number {value} {
    set text [format %.4g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

# Collect the graphics of one symbol, flipping y for a p-type primitive
#
# Each drawing proc calls line, polygon, pin and text, which append to the
# lists of the symbol being built.
namespace eval symbols::draw {
    variable flip 1
    variable lines {}
    variable polygons {}
    variable pins {}
    variable texts {}
}

proc symbols::draw::reset {polarity} {
    variable flip [expr {$polarity eq "p" ? -1 : 1}]
    variable lines {}
    variable polygons {}
    variable pins {}
    variable texts {}
}

proc symbols::draw::y {value} {
    variable flip
    return [expr {$flip * $value}]
}

proc symbols::draw::line {x1 y1 x2 y2 {properties {}}} {
    variable lines
    lappend lines [list $x1 [y $y1] $x2 [y $y2] $properties]
}

# Join a path of points with lines
proc symbols::draw::path {args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        line $x1 $y1 $x2 $y2
    }
}

proc symbols::draw::polygon {points {properties {}}} {
    variable polygons
    set flipped {}
    foreach {x y} $points {
        lappend flipped $x [y $y]
    }
    lappend polygons [list $flipped $properties]
}

proc symbols::draw::pin {name x y direction} {
    variable pins
    lappend pins [list $name $x [y $y] $direction]
}

# Place a text by its top left corner, or its top right one when aligned right
#
# A flipped text keeps reading downwards, so its corner moves by its height
# to mirror the space that it takes.
proc symbols::draw::text {string x y size {align left} {layer {}}} {
    variable texts
    variable flip
    set properties [expr {$layer eq "" ? "" : "layer=$layer"}]
    set top [y $y]
    if {$flip < 0} {
        set top [expr {$top - 50 * $size}]
    }
    lappend texts [list $string $x $top [expr {$align eq "right"}] $size $properties]
}

# Place a text that stays where it is on a flipped symbol
proc symbols::draw::caption {string x y size {layer {}}} {
    variable texts
    set properties [expr {$layer eq "" ? "" : "layer=$layer"}]
    lappend texts [list $string $x $y 0 $size $properties]
}

# Draw the dashed outline of the primitive's guard ring
proc symbols::draw::outline {left top right bottom} {
    line $left $top $right $top dash=4
    line $right $top $right $bottom dash=4
    line $right $bottom $left $bottom dash=4
    line $left $bottom $left $top dash=4
}

# Draw a pin with a lead to the outline and its name inside
#
# The name sits at the inner end of the lead, offset along the lead's
# direction so that it clears the lead.
proc symbols::draw::lead {name x y inner_x inner_y direction} {
    pin $name $x $y $direction
    line $x $y $inner_x $inner_y
    if {$y == $inner_y} {
        set align [expr {$inner_x > $x ? "left" : "right"}]
        set offset [expr {$inner_x > $x ? 2 : -2}]
        text $name [expr {$inner_x + $offset}] [expr {$y - 12}] 0.15 $align 7
    } else {
        set down [expr {$inner_y > $y ? 1 : 0}]
        set text_y [expr {$down ? $inner_y + 2 : $inner_y - 12}]
        text $name [expr {$x + 3}] $text_y 0.15 left 7
    }
}

# Draw a MOS device with its channel at x and its gate to the left or right
#
# The source arrow points out of the channel for an n-type device and into
# it for a p-type device.
proc symbols::draw::device {channel side polarity} {
    set gate [expr {$channel - 8 * $side}]
    set lead [expr {$channel + 10 * $side}]
    line $channel -20 $channel 20 {}
    polygon [list $gate -20 [expr {$gate + 2 * $side}] -20 [expr {$gate + 2 * $side}] 20 $gate 20 $gate -20] {}
    path $channel -15 $lead -15
    path $channel 15 $lead 15
    set near [expr {$channel + 3 * $side}]
    set far [expr {$channel + 8 * $side}]
    if {$polarity eq "n"} {
        polygon [list $far 15 $near 12 $near 18 $far 15] {fill=true}
    } else {
        polygon [list $near 15 $far 12 $far 18 $near 15] {fill=true}
    }
    return [list $gate $lead]
}

# Draw a common-centroid pair with the gates outside and the sources joined
proc symbols::draw::pair {polarity count} {
    outline -60 -50 60 50
    foreach device {A B} side {1 -1} {
        set channel [expr {-30 * $side}]
        lassign [device $channel $side $polarity] gate lead
        set outer [expr {-80 * $side}]
        line $outer 0 [expr {-60 * $side}] 0
        path [expr {-60 * $side}] 0 $gate 0
        pin G$device $outer 0 in
        text G$device [expr {-58 * $side}] -12 0.15 [expr {$side > 0 ? "left" : "right"}] 7
        lead D$device $lead -70 $lead -50 inout
        path $lead -50 $lead -15
        path $lead 15 $lead 30 0 30
    }
    lead S 0 70 0 50 inout
    path 0 50 0 30
    lead B 40 70 40 50 inout
    return {-60 -50 60 50}
}

# Draw a mirror with the gates joined above the channels and the sources below
proc symbols::draw::mirror {polarity count} {
    set half [expr {20 * $count}]
    set left [expr {-$half - 20}]
    set right [expr {$half + 20}]
    outline $left -50 $right 50
    set first [expr {-20 * ($count - 1)}]
    set gates {}
    foreach device [lrange {A B C} 0 $count-1] index [lrange {0 1 2} 0 $count-1] {
        set drain [expr {$first + 40 * $index}]
        set channel [expr {$drain - 10}]
        lassign [device $channel 1 $polarity] gate lead
        lappend gates $gate
        path $gate -20 $gate -30
        lead D$device $drain -70 $drain -50 inout
        path $drain -50 $drain -15
        path $drain 15 $drain 30
    }
    line $left -30 [lindex $gates end] -30
    pin G [expr {$left - 20}] -30 in
    line [expr {$left - 20}] -30 $left -30
    text G [expr {$left + 2}] -42 0.15 left 7
    line $first 30 [expr {-$first}] 30
    lead S 0 70 0 50 inout
    path 0 50 0 30
    lead B [expr {$right - 20}] 70 [expr {$right - 20}] 50 inout
    return [list $left -50 $right 50]
}

# Draw two MIM capacitors with their top plates to the left
proc symbols::draw::caparray {polarity count} {
    outline -60 -50 60 50
    foreach device {A B} y {-20 20} {
        lead C${device}T -80 $y -60 $y inout
        lead C${device}B 80 $y 60 $y inout
        path -60 $y -4 $y
        path 4 $y 60 $y
        line -4 [expr {$y - 12}] -4 [expr {$y + 12}]
        line 4 [expr {$y - 12}] 4 [expr {$y + 12}]
    }
    lead B 0 70 0 50 inout
    return {-60 -50 60 50}
}

# Draw two resistors with their P ends to the left
proc symbols::draw::resarray {polarity count} {
    outline -60 -50 60 50
    foreach device {A B} y {-20 20} {
        lead R${device}_P -80 $y -60 $y inout
        lead R${device}_N 80 $y 60 $y inout
        path -60 $y -30 $y
        set points {-30}
        lappend points $y
        foreach x {-25 -15 -5 5 15 25} sign {-1 1 -1 1 -1 1} {
            lappend points $x [expr {$y + 6 * $sign}]
        }
        lappend points 30 $y 60 $y
        path {*}$points
    }
    lead B 0 70 0 50 inout
    return {-60 -50 60 50}
}

# Give the port order of a primitive's subcircuit, as tile/place.tcl, cap.tcl and res.tcl write it
proc symbols::ports {primitive count} {
    switch -- $primitive {
        pair { return {DA DB GA GB S B} }
        mirror { return [list {*}[lrange {DA DB DC} 0 $count-1] G S B] }
        caparray { return {CAT CAB CBT CBB B} }
        resarray { return {RA_P RA_N RB_P RB_N B} }
    }
    error "symbols: unknown primitive $primitive"
}

# Compare two pins by their place in the port order
proc symbols::by_port {order first second} {
    return [expr {[lsearch -exact $order [lindex $first 0]] - [lsearch -exact $order [lindex $second 0]]}]
}

# Compose the text of one symbol file
proc symbols::text {symbol primitive polarity count} {
    variable version
    draw::reset $polarity
    lassign [draw::$primitive $polarity $count] left top right bottom

    set label "$polarity $primitive"
    if {$polarity eq ""} {
        set label [string map {caparray "capacitor array" resarray "resistor array"} $primitive]
    }

    # Place the captions beside a MOS primitive, above an array, whose sides hold pins
    if {$polarity ne ""} {
        draw::caption @name [expr {$right + 6}] -50 0.25
        draw::caption @cell [expr {$right + 6}] -32 0.15
        draw::caption $label [expr {$right + 6}] 30 0.15 13
    } else {
        draw::caption @name $left -86 0.25
        draw::caption @cell $left -68 0.15
        draw::caption $label [expr {$left + 4}] -47 0.15 13
    }

    set lines [list "v {$version" "generated by tile/xschem/symbols.tcl; do not edit" "}"]
    lappend lines "G {}"
    lappend lines "K {type=primitive"
    lappend lines "format=\"@name @pinlist @cell\""
    lappend lines "template=\"name=X1 cell=[regsub {\d$} $symbol {}]_\""
    lappend lines "}"
    lappend lines "V {}" "S {}" "E {}"
    foreach line $draw::lines {
        lassign $line x1 y1 x2 y2 properties
        lappend lines "L 4 [number $x1] [number $y1] [number $x2] [number $y2] {$properties}"
    }

    # Write the pins in the subcircuit's port order, which @pinlist follows
    set order [ports $primitive $count]
    set pins [lsort -command [list symbols::by_port $order] $draw::pins]
    if {[lmap pin $pins {lindex $pin 0}] ne $order} {
        error "symbols: $symbol draws pins {[lmap pin $pins {lindex $pin 0}]}, not {$order}"
    }
    foreach pin $pins {
        lassign $pin name x y direction
        lappend lines [format "B 5 %s %s %s %s {name=%s dir=%s}" \
            [number [expr {$x - 2.5}]] [number [expr {$y - 2.5}]] \
            [number [expr {$x + 2.5}]] [number [expr {$y + 2.5}]] $name $direction]
    }
    foreach polygon $draw::polygons {
        lassign $polygon points properties
        lappend lines "P 4 [expr {[llength $points] / 2}] [join [lmap value $points {number $value}]] {$properties}"
    }
    foreach text $draw::texts {
        lassign $text string x y align size properties
        lappend lines "T {$string} [number $x] [number $y] 0 $align $size $size {$properties}"
    }
    return [join $lines \n]\n
}

# Write every symbol into a folder
proc symbols::write {folder} {
    variable kinds
    file mkdir $folder
    foreach kind $kinds {
        lassign $kind symbol primitive polarity count
        set path [file join $folder $symbol.sym]
        set channel [open $path w]
        puts -nonewline $channel [text $symbol $primitive $polarity $count]
        close $channel
        puts "symbols: wrote $path"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tile/xschem/symbols.tcl ?FOLDER?"
        exit 2
    }
    set folder $symbols::folder
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    symbols::write $folder
}
