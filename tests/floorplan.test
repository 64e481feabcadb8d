# Floorplan picture

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
set root $vt::test::root
source [file join $root tools floorplan.tcl]
set tool [file join $root tools floorplan.tcl]
set work [vt::test::scratch floorplan]
puts "floorplan.test: floorplan pictures of a stand-in top cell"

# Run a Magic script with VT_MAG and VT_OUT set, returning status and output
proc floorplan_magic {script mag out} {
    if {[auto_execok magic] eq ""} {
        error "magic: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set settings [list VT_MAG $mag VT_OUT $out]

    # Magic 8.3 crashes at start-up when HOME is unset
    if {![info exists ::env(HOME)]} {
        lappend settings HOME ""
    }
    vt::test::with_env $settings {
        set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script \
            < /dev/null 2>@1} output options]
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Build the three primitives and the stand-in top cell once, in the scratch folder
proc standin_gds {} {
    set gds [file join $::work standin gds floorplan_standin.gds]
    if {[file isfile $gds]} {
        return $gds
    }
    set out [file join $::work standin]
    foreach name {vt_caparray_s10_u2x8 vt_pair_n_w5_l2_f16_r2 vt_resarray_w1p41_l4_u2x4} {
        set spec [vt::test::generate spec $name]
        if {[dict get $spec status]} {
            error "no spec for $name: [dict get $spec stderr]"
        }
        puts "  building $name"
        lassign [vt::test::magic [string trim [dict get $spec stdout]] $out sky130A] status output
        if {$status} {
            error "Magic failed on $name: [string range $output end-400 end]"
        }
    }
    puts "  building floorplan_standin"
    set script [file join $::root tests cases floorplan standin.tcl]
    lassign [floorplan_magic $script [file join $out mag] $out] status output
    if {$status || ![file isfile $gds]} {
        error "Magic failed on the stand-in: [string range $output end-400 end]"
    }
    return $gds
}

# Copy a GDS without its properties, so every instance loses its name
proc strip_names {source target} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set kept ""
    set at 0
    while {$at < [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            error "record at byte $at of $source is $length bytes long"
        }
        if {$type != 0x2b && $type != 0x2c} {
            append kept [string range $data $at [expr {$at + $length - 1}]]
        }
        incr at $length
        if {$type == 0x04} {
            break
        }
    }
    set channel [open $target wb]
    puts -nonewline $channel $kept
    close $channel
}

# Write a file of the given bytes
proc write_bytes {path bytes} {
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
}

# Render and return the error, or "no error"
proc render_error {args} {
    if {[catch {vt::floorplan::render {*}$args} message]} {
        return $message
    }
    return "no error"
}

# Pictures of the stand-in
test floorplan-1.1 {the stand-in is drawn with a long side of 1000 pixels and its three names} -body {
    set png [file join $work standin.png]
    set result [vt::floorplan::render [standin_gds] $png]
    lassign [vt::floorplan::png_size $png] width height
    list $width $height [dict get $result width] [dict get $result height] \
        [dict get $result labels] [expr {[file size $png] == [dict get $result bytes]}] \
        [expr {[file size $png] > 10000 && [file size $png] <= 153600}] \
        [glob -nocomplain -directory $work *.part.png]
} -result {702 1000 702 1000 {XCC XM1M2 XRZ} 1 1 {}}

test floorplan-1.2 {the same GDS gives the same bytes twice} -body {
    set first [file join $work first.png]
    set second [file join $work second.png]
    vt::floorplan::render [standin_gds] $first
    vt::floorplan::render [standin_gds] $second
    expr {[vt::test::slurp $first] eq [vt::test::slurp $second] && [file size $first] > 0}
} -result 1

test floorplan-1.3 {the command line draws and publishes a picture} -body {
    set png [file join $work command build.png]
    set copy [file join $work command doc floorplan.png]
    set render [vt::test::run [info nameofexecutable] $tool render [standin_gds] $png]
    set publish [vt::test::run [info nameofexecutable] $tool publish $png $copy]
    list [dict get $render status] \
        [regexp -line {^floorplan render } [dict get $render stdout]] \
        [regexp -line {: 702x1000 pixels, [0-9]+ bytes, 3 instance names \(XCC, XM1M2, XRZ\)$} \
            [dict get $render stdout]] \
        [dict get $publish status] \
        [expr {[vt::test::slurp $png] eq [vt::test::slurp $copy]}]
} -result {0 1 1 0 1}

# Long side
test floorplan-2.1 {long sides of 800 and 1200 pixels are drawn exactly} -body {
    set sizes {}
    foreach side {800 1200} {
        set png [file join $work side$side.png]
        vt::floorplan::render [standin_gds] $png $side
        lappend sizes [vt::floorplan::png_size $png]
    }
    set sizes
} -result {{564 800} {840 1200}}

test floorplan-2.2 {long sides just outside 800 to 1200 pixels, or not whole, are refused} -body {
    set faults {}
    foreach side {799 1201 1000.5 big} {
        set png [file join $work refused$side.png]
        set message [render_error [file join $work none.gds] $png $side]
        lappend faults [regexp {^long side '.*' must be a whole number of pixels from 800 to 1200$} \
            $message] [file exists $png]
    }
    set faults
} -result {1 0 1 0 1 0 1 0}

# Missing and garbled inputs
test floorplan-3.1 {a missing GDS fails} -body {
    set png [file join $work missing.png]
    list [render_error [file join $work missing.gds] $png] [file exists $png]
} -match regexp -result {^\{no GDS file .*missing\.gds\} 0$}

test floorplan-3.2 {a text file and an empty file given as GDS fail} -body {
    set faults {}
    foreach {name bytes} [list text.gds "not a stream\n" empty.gds ""] {
        set gds [file join $work $name]
        write_bytes $gds $bytes
        set png [file join $work [file rootname $name].png]
        lappend faults [regexp {is not a GDS stream} [render_error $gds $png]] [file exists $png]
    }
    set faults
} -result {1 0 1 0}

test floorplan-3.3 {a GDS cut off halfway fails in KLayout and leaves no picture} -body {
    set gds [file join $work cut.gds]
    set channel [open [standin_gds] rb]
    set data [read $channel]
    close $channel
    write_bytes $gds [string range $data 0 [expr {[string length $data] / 2}]]
    set png [file join $work cut.png]
    list [regexp {^klayout failed on .*cut\.gds: .*end-of-file} [render_error $gds $png]] \
        [file exists $png] [glob -nocomplain -directory $work cut*.part.png]
} -result {1 0 {}}

test floorplan-3.4 {a primitive instance without an instance name fails} -body {
    set gds [file join $work unnamed.gds]
    strip_names [standin_gds] $gds
    set png [file join $work unnamed.png]
    list [regexp {an instance of vt_[a-z]+_\S+ has no instance name} [render_error $gds $png]] \
        [file exists $png]
} -result {1 0}

test floorplan-3.5 {the command line fails when klayout is not on PATH} -body {
    set png [file join $work nopath.png]
    set run [vt::test::with_env [list PATH [file join $work empty]] {
        vt::test::run [info nameofexecutable] $tool render [standin_gds] $png
    }]
    list [dict get $run status] [string trim [dict get $run stderr]] [file exists $png]
} -result {1 {error: klayout: not found on PATH} 0}

test floorplan-3.6 {the command line fails when PDK_ROOT is unset} -body {
    set png [file join $work nokit.png]
    set run [vt::test::without_env {PDK_ROOT} {
        vt::test::run [info nameofexecutable] $tool render [standin_gds] $png
    }]
    list [dict get $run status] [string trim [dict get $run stderr]] [file exists $png]
} -result {1 {error: PDK_ROOT: not set} 0}

test floorplan-3.7 {the command line refuses a wrong number of arguments} -body {
    set run [vt::test::run [info nameofexecutable] $tool render [file join $work only.gds]]
    list [dict get $run status] [regexp {^error: usage: } [dict get $run stderr]]
} -result {1 1}

# PNG reader
test floorplan-4.1 {a missing PNG, a GDS and a PNG without IHDR first are refused} -body {
    set header [file join $work header.png]
    write_bytes $header "\x89PNG\r\n\x1a\n\x00\x00\x00\x0dIEND\x00\x00\x00\x01\x00\x00\x00\x01"
    set faults {}
    foreach {path pattern} [list \
        [file join $work absent.png] {^no PNG file } \
        [standin_gds] {is not a PNG: its signature is wrong$} \
        $header {is not a PNG: it has no IHDR chunk first$}] {
        catch {vt::floorplan::png_size $path} message
        lappend faults [regexp $pattern $message]
    }
    set faults
} -result {1 1 1}

# Publishing
test floorplan-5.1 {a picture of exactly the limit is copied, one byte past it is refused} -body {
    set png [file join $work standin.png]
    if {![file isfile $png]} {
        vt::floorplan::render [standin_gds] $png
    }
    set bytes [file size $png]
    set copy [file join $work doc at_limit.png]
    set over [file join $work doc over_limit.png]
    set copied [dict get [vt::floorplan::publish $png $copy $bytes] bytes]
    set refused [catch {vt::floorplan::publish $png $over [expr {$bytes - 1}]} message]
    list [expr {$copied == $bytes}] [file isfile $copy] $refused \
        [regexp {bytes, over the [0-9]+ that a committed picture may take$} $message] \
        [file exists $over]
} -result {1 1 1 1 0}

test floorplan-5.2 {a file that is not a PNG is not published} -body {
    set copy [file join $work doc garbled.png]
    set refused [catch {vt::floorplan::publish [standin_gds] $copy} message]
    list $refused [regexp {is not a PNG} $message] [file exists $copy]
} -result {1 1 0}

file delete -force $work
cleanupTests
