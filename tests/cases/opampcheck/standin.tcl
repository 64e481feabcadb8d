# Stand-in op-amp top cell of catalogue primitives

namespace eval standin {
    # Instance, column (axis, left or right) and Magic orientation
    variable placements {
        {XM1M2   axis  0}
        {XM3M4   axis  h}
        {XM5M6   axis  0}
        {XM7M8   axis  0}
        {XCC     axis  0}
        {XRZ     axis  0}
        {XM9M10  axis  h}
        {XRS     axis  90}
        {XM11M12 left  0}
        {XM13    right h}
        {XM15M16 left  0}
        {XM17M18 right 0}
        {XTAIL   left  v}
        {XBIAS   right 0}
    }

    # a b d e of the transform of each orientation
    variable matrices {
        0 {1 0 0 1}
        h {-1 0 0 1}
        v {1 0 0 -1}
        90 {0 1 -1 0}
    }

    # gaps between instances, margin inside the frame and frame width (5 nm units)
    variable gap 800
    variable margin 2000
    variable bar 200
}

# Copy a cell and every cell below it from the catalogue into the output
proc standin::copy_cell {cell from to} {
    set target [file join $to $cell.mag]
    if {[file exists $target]} {
        return
    }
    set source [file join $from $cell.mag]
    if {![file isfile $source]} {
        error "missing: no catalogue layout '$source'; run make first"
    }
    file copy $source $target
    set channel [open $source]
    set text [read $channel]
    close $channel
    foreach {line child} [regexp -all -inline -line {^use (\S+) } $text] {
        copy_cell $child $from $to
    }
}

# Common centroid of a catalogue cell, read from its flat cell by the layout check
proc standin::centroid {cell catalogue} {
    set result [vt::layoutcheck::analyse \
        [file join $catalogue flat $cell.mag] [file join $catalogue flat $cell.ext] \
        [file join $catalogue spice $cell.spice]]
    set sum_x 0.0
    set sum_y 0.0
    set total 0
    dict for {key info} [dict get $result groups] {
        set count [dict get $info count]
        set sum_x [expr {$sum_x + [dict get $info x] * $count}]
        set sum_y [expr {$sum_y + [dict get $info y] * $count}]
        incr total $count
    }
    return [list [expr {$sum_x / $total}] [expr {$sum_y / $total}]]
}

# Place a cell with its origin at x y, named id, and return its box
proc standin::place {id cell orient x y} {
    box $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    if {$id ne ""} {
        identify $id
    }
    return [box values]
}

# Box of a cell placed at the origin in one orientation
proc standin::extent {cell orient} {
    set box [place "" $cell $orient 0 0]
    delete
    return $box
}

proc standin::main {} {
    variable placements
    variable matrices
    variable gap
    variable margin
    variable bar

    # Load the project from VT_ROOT, because a test may run a patched copy of this script
    set root [file normalize $::env(VT_ROOT)]
    uplevel #0 [list source [file join $root tools layoutcheck.tcl]]
    uplevel #0 [list source [file join $root blocks opamp schematic.tcl]]
    schematic::load_tiles

    set sizes [schematic::read_sizes $::env(VT_SIZES)]
    set catalogue [file normalize $::env(VT_CATALOGUE)]
    set out [file normalize $::env(VT_OUT)]
    file mkdir $out
    file delete [file join $out opamp.mag]

    # Find each instance's cell from the sizes
    set cells [dict create]
    foreach instance $schematic::instances {
        lassign $instance id entry
        dict set cells $id [dict get [schematic::placement $sizes $entry] name]
    }

    # Copy the cells into the output, so that the top cell's uses read from there
    dict for {id cell} $cells {
        copy_cell $cell [file join $catalogue mag] $out
    }
    cd $out
    addpath $out
    load opamp -silent
    snap internal

    # Stack the axis instances upwards with each centroid on x = 0
    set top 0
    foreach row $placements {
        lassign $row id column orient
        if {$column ne "axis"} {
            continue
        }
        set cell [dict get $cells $id]
        lassign [centroid $cell $catalogue] cx cy
        lassign [dict get $matrices $orient] a b d e
        set x [expr {-round($a * $cx + $b * $cy)}]
        lassign [extent $cell $orient] x1 y1 x2 y2
        set y [expr {$top - $y1}]
        place $id $cell $orient $x $y
        set top [expr {$y + $y2 + $gap}]
        puts "placed $id $cell at $x $y"
    }

    # Hang the other instances in two columns below, clear of the axis
    set bottom [dict create left [expr {-$gap}] right [expr {-$gap}]]
    foreach row $placements {
        lassign $row id column orient
        if {$column eq "axis"} {
            continue
        }
        set cell [dict get $cells $id]
        lassign [extent $cell $orient] x1 y1 x2 y2
        set x [expr {$column eq "left" ? -$gap - $x2 : $gap - $x1}]
        set y [expr {[dict get $bottom $column] - $y2}]
        place $id $cell $orient $x $y
        dict set bottom $column [expr {$y + $y1 - $gap}]
        puts "placed $id $cell at $x $y"
    }

    # Frame everything in metal1, symmetric about x = 0
    select top cell
    lassign [box values] x1 y1 x2 y2
    set half [expr {max(-$x1, $x2) + $margin}]
    set low [expr {$y1 - $margin}]
    set high [expr {$y2 + $margin}]
    foreach {fx1 fy1 fx2 fy2} [list \
            [expr {-$half}] $low [expr {-$half + $bar}] $high \
            [expr {$half - $bar}] $low $half $high \
            [expr {-$half}] $low $half [expr {$low + $bar}] \
            [expr {-$half}] [expr {$high - $bar}] $half $high] {
        box $fx1 $fy1 $fx2 $fy2
        paint metal1
    }

    # Put a small ring in each lower corner, the right one mirrored
    set ring vt_ring_p_x1_y1
    copy_cell $ring [file join $catalogue mag] $out
    set corner [expr {$half - $margin / 2}]
    set level [expr {$low + $margin / 2}]
    place "" $ring 0 [expr {-$corner}] $level
    place "" $ring h $corner $level

    select clear
    save opamp
    puts "stand-in: wrote [file join $out opamp.mag], [expr {2 * $half}] units wide"
}

if {[catch {standin::main} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
