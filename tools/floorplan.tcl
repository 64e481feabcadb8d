# Floorplan picture of a GDS top cell

namespace eval vt::floorplan {
    variable here [file dirname [file normalize [info script]]]
    variable least_side 800
    variable most_side 1200
    variable signature "\x89PNG\r\n\x1a\n"
}
source [file join [file dirname $vt::floorplan::here] tile cellname.tcl]

# Refuse a file that does not open with a GDS HEADER record
proc vt::floorplan::check_gds {path} {
    if {![file isfile $path]} {
        error "no GDS file $path"
    }
    set channel [open $path rb]
    set head [read $channel 4]
    close $channel
    if {[binary scan $head SuSu length type] != 2 || $length != 6 || $type != 0x0002} {
        error "$path is not a GDS stream: it does not begin with a HEADER record"
    }
}

# Width and height of a PNG, read from its IHDR chunk
proc vt::floorplan::png_size {path} {
    variable signature
    if {![file isfile $path]} {
        error "no PNG file $path"
    }
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne $signature} {
        error "$path is not a PNG: its signature is wrong"
    }
    if {[binary scan $head x8Iua4IuIu length chunk width height] != 4
            || $length != 13 || $chunk ne "IHDR"} {
        error "$path is not a PNG: it has no IHDR chunk first"
    }
    return [list $width $height]
}

# Render a GDS top cell to a PNG with its long side in pixels
#
# KLayout draws into a file beside the target, which is renamed only once the
# picture has been read back, so a failed run leaves no picture behind.
proc vt::floorplan::render {gds png {long_side 1000}} {
    variable here
    variable least_side
    variable most_side
    if {![string is integer -strict $long_side]
            || $long_side < $least_side || $long_side > $most_side} {
        error "long side '$long_side' must be a whole number of pixels from $least_side to $most_side"
    }
    check_gds $gds
    if {[auto_execok klayout] eq ""} {
        error "klayout: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    set lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    if {![file isfile $lyp]} {
        error "PDK_ROOT: no sky130A.lyp at $lyp"
    }
    set primitives [dict keys $vt::cellname::forms]

    # Draw the picture in KLayout
    file mkdir [file dirname $png]
    set part [file rootname $png].part.png
    file delete $part
    set command [list klayout -zz -r [file join $here floorplan.py] \
        -rd gds=[file normalize $gds] -rd png=[file normalize $part] \
        -rd lyp=$lyp -rd size=$long_side -rd primitives=$primitives]
    if {[catch {exec {*}$command < /dev/null 2>@1} output]} {
        file delete $part
        regsub {\n?child process exited abnormally$} $output {} output
        error "klayout failed on $gds: [string trim $output]"
    }

    # Read the labels and the size that KLayout reports
    set labels {}
    set image {}
    foreach line [split $output \n] {
        if {[regexp {^label (\S+) } $line -> name]} {
            lappend labels $name
        } elseif {[regexp {^image ([0-9]+) ([0-9]+)$} $line -> width height]} {
            set image [list $width $height]
        }
    }

    # Check the picture before putting it in place
    try {
        set size [png_size $part]
        if {![llength $image]} {
            error "klayout reported no picture size for $gds"
        }
        if {$size ne $image} {
            error "klayout reported a picture of [join $image x] pixels, but wrote [join $size x]"
        }
        lassign $size width height
        if {max($width, $height) != $long_side} {
            error "the picture is [join $size x] pixels, and its long side is not $long_side"
        }
    } on error {message} {
        file delete $part
        error $message
    }
    file rename -force $part $png
    return [dict create width $width height $height bytes [file size $png] labels $labels]
}

# Copy a picture into the documents once it is a PNG of at most limit bytes
proc vt::floorplan::publish {png copy {limit 153600}} {
    lassign [png_size $png] width height
    set bytes [file size $png]
    if {$bytes > $limit} {
        error "$png is $bytes bytes, over the $limit that a committed picture may take"
    }
    file mkdir [file dirname $copy]
    file copy -force $png $copy
    return [dict create width $width height $height bytes $bytes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tools/floorplan.tcl render CELL.gds CELL.png ?LONG_SIDE?\
        | publish CELL.png COPY.png"
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    if {!(($command eq "render" && [llength $arguments] in {2 3})
            || ($command eq "publish" && [llength $arguments] == 2))} {
        puts stderr "error: $usage"
        exit 1
    }
    lassign $arguments source target
    puts "floorplan $command $source"
    if {[catch {vt::floorplan::$command {*}$arguments} result]} {
        puts stderr "error: $result"
        exit 1
    }
    set summary "$target: [dict get $result width]x[dict get $result height] pixels,\
        [dict get $result bytes] bytes"
    if {$command eq "render"} {
        set labels [dict get $result labels]
        append summary ", [llength $labels] instance names"
        if {[llength $labels]} {
            append summary " ([join $labels {, }])"
        }
    }
    puts $summary
}
