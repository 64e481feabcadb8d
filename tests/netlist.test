# SPICE netlists of the primitives

source [file join [file dirname [file normalize [info script]]] support.tcl]
namespace import ::tcltest::*
vt::test::use place netlist
puts "netlist.test: written SPICE netlists"

# Split a netlist into its .subckt, .ends and device lines
proc vt::test::parse_netlist {path} {
    set result [dict create subckt {} ends {} devices {} other {}]
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        switch -glob -nocase -- $line {
            .subckt* { dict lappend result subckt $line }
            .ends* { dict lappend result ends $line }
            X* { dict lappend result devices $line }
            default { dict lappend result other $line }
        }
    }
    return $result
}

# Write one placement to a fresh folder and parse what was written
proc vt::test::write_netlist {spec} {
    set folder [scratch netlist]
    set placement [vt::place::entry $spec]
    set path [vt::netlist::write $placement $folder]
    return [dict create folder $folder path $path contents [contents $folder] \
        netlist [parse_netlist $path] name [dict get $placement name]]
}

# Check every device line of a pair, returning a list of faults
proc vt::test::pair_faults {devices model w l} {
    set faults {}
    set seen {}
    foreach line $devices {
        if {[regexp -nocase {(^|\s)m\s*=} $line]} {
            lappend faults "m=: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            lappend faults "not 8 fields: $line"
            continue
        }
        lassign $fields instance drain gate source bulk device_model width length
        if {$instance in $seen} {
            lappend faults "instance twice: $instance"
        }
        lappend seen $instance
        if {$device_model ne $model} {
            lappend faults "model: $line"
        }
        if {![regexp {^w=(\S+)$} $width -> value] || $value != $w} {
            lappend faults "w: $line"
        }
        if {![regexp {^l=(\S+)$} $length -> value] || $value != $l} {
            lappend faults "l: $line"
        }
        switch -glob -- $instance {
            XA* { set nets {DA GA S B} }
            XB* { set nets {DB GB S B} }
            XD* { set nets {S S S B} }
            default {
                lappend faults "instance name: $line"
                continue
            }
        }
        if {[list $drain $gate $source $bulk] ne $nets} {
            lappend faults "nets: $line"
        }
    }
    return $faults
}

# Device lines of each instance prefix
proc vt::test::device_counts {devices} {
    set counts [dict create A 0 B 0 D 0]
    foreach line $devices {
        set prefix [string index $line 1]
        dict incr counts $prefix
    }
    return $counts
}

# Two pair sizes, with the numbers written out in the test:
# nf lines a device, two end dummies a row
set pairs {
    {pair n 0.42 0.5 4 1} {
        name vt_pair_n_w0p42_l0p5_f4_r1 model sky130_fd_pr__nfet_g5v0d10v5
        w 0.42 l 0.5 counts {A 4 B 4 D 2}
    }
    {pair p 5 2 16 2} {
        name vt_pair_p_w5_l2_f16_r2 model sky130_fd_pr__pfet_g5v0d10v5
        w 5 l 2 counts {A 16 B 16 D 4}
    }
}

set number 0
foreach {spec expected} $pairs {
    set name [dict get $expected name]

    test netlist-1.[incr number] "$name is written whole under its own name" -body {
        set written [vt::test::write_netlist $spec]
        list [file tail [dict get $written path]] [dict get $written contents]
    } -cleanup {
        file delete -force [dict get $written folder]
    } -result [list $name.spice [list $name.spice]]

    test netlist-1.[incr number] "$name has one .subckt with the pair ports" -body {
        set written [vt::test::write_netlist $spec]
        set netlist [dict get $written netlist]
        list [dict get $netlist subckt] [dict get $netlist ends] [dict get $netlist other]
    } -cleanup {
        file delete -force [dict get $written folder]
    } -result [list [list ".subckt $name DA DB GA GB S B"] [list ".ends $name"] {}]

    test netlist-1.[incr number] "$name has the device lines written out in the test" -body {
        set written [vt::test::write_netlist $spec]
        vt::test::device_counts [dict get $written netlist devices]
    } -cleanup {
        file delete -force [dict get $written folder]
    } -result [dict get $expected counts]

    test netlist-1.[incr number] "every line of $name has its model, W, L and nets, and no m=" -body {
        set written [vt::test::write_netlist $spec]
        vt::test::pair_faults [dict get $written netlist devices] \
            [dict get $expected model] [dict get $expected w] [dict get $expected l]
    } -cleanup {
        file delete -force [dict get $written folder]
    } -result {}
}

# Bare ring
test netlist-2.1 {a ring netlist holds one .subckt with port B and no device} -body {
    set written [vt::test::write_netlist {ring p 10 6}]
    set netlist [dict get $written netlist]
    list [dict get $written contents] [dict get $netlist subckt] \
        [dict get $netlist ends] [dict get $netlist devices] [dict get $netlist other]
} -cleanup {
    file delete -force [dict get $written folder]
} -result {vt_ring_p_x10_y6.spice {{.subckt vt_ring_p_x10_y6 B}} {{.ends vt_ring_p_x10_y6}} {} {}}

# Refused sizes
set number 0
foreach spec {
    {pair n 0.42 0.5 6 1}
    {pair n 0.415 0.5 4 1}
    {pair p 5 abc 16 2}
    {ring p 0 1}
    {pair n 20.005 2 4 1}
    {pair n 010 2 0x10 1}
    {ring p 1000.005 1}
} {
    test netlist-3.[incr number] "a refused size ($spec) writes no file" -setup {
        set folder [vt::test::scratch netlist]
    } -body {
        set status [catch {vt::netlist::write [vt::place::entry $spec] $folder}]
        list $status [vt::test::contents $folder]
    } -cleanup {
        file delete -force $folder
    } -result {1 {}}
}

# Output that cannot take the file
test netlist-4.1 {a netlist whose path is a folder is refused, leaving the folder alone} -setup {
    set folder [vt::test::scratch netlist]
    file mkdir [file join $folder vt_ring_p_x10_y6.spice]
} -body {
    set status [catch {vt::netlist::write [vt::place::entry {ring p 10 6}] $folder} message]
    list $status [string match "outdir: '*vt_ring_p_x10_y6.spice' is a folder, *" $message] \
        [vt::test::contents $folder]
} -cleanup {
    file delete -force $folder
} -result {1 1 vt_ring_p_x10_y6.spice}

test netlist-4.2 {a netlist into a file is refused, leaving the file alone} -setup {
    set folder [vt::test::scratch netlist]
    close [open [file join $folder taken] w]
} -body {
    set status [catch {vt::netlist::write [vt::place::entry {ring p 10 6}] \
        [file join $folder taken]} message]
    list $status [string match "outdir: '*taken' is a file, not a folder" $message] \
        [vt::test::contents $folder]
} -cleanup {
    file delete -force $folder
} -result {1 1 taken}

test netlist-4.3 {a stale partial file is replaced, and none is left after the write} -setup {
    set folder [vt::test::scratch netlist]
    set channel [open [file join $folder vt_ring_p_x10_y6.spice.partial] w]
    puts $channel stale
    close $channel
} -body {
    set path [vt::netlist::write [vt::place::entry {ring p 10 6}] $folder]
    list [vt::test::contents $folder] [lindex [split [vt::test::slurp $path] \n] 1]
} -cleanup {
    file delete -force $folder
} -result {vt_ring_p_x10_y6.spice {.subckt vt_ring_p_x10_y6 B}}

# Interpreter with the netlist writer whose close fails as on a full disk
proc vt::test::full_disk {} {
    set child [interp create]
    foreach part {place netlist} {
        $child eval [list source [file join $vt::test::tile $part.tcl]]
    }
    $child eval {
        rename close real_close
        proc close {channel} {
            real_close $channel
            return -code error -errorcode {POSIX ENOSPC {no space left on device}} \
                "error flushing \"$channel\": no space left on device"
        }
    }
    return $child
}

test netlist-4.4 {a failed write removes its partial file and the folders it made} -setup {
    set folder [vt::test::scratch netlist]
    set child [vt::test::full_disk]
} -body {
    set target [file join $folder a b]
    set status [catch {
        $child eval [list vt::netlist::write [$child eval {vt::place::entry {ring p 10 6}}] $target]
    } message]
    list $status [expr {$message eq "outdir: cannot write '[file join $target vt_ring_p_x10_y6.spice]':\
        no space left on device"}] [vt::test::contents $folder]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {1 1 {}}

test netlist-4.5 {the same failed write into a folder that exists leaves the folder} -setup {
    set folder [vt::test::scratch netlist]
    file mkdir [file join $folder kept]
    set child [vt::test::full_disk]
} -body {
    set status [catch {
        $child eval [list vt::netlist::write [$child eval {vt::place::entry {ring p 10 6}}] \
            [file join $folder kept]]
    }]
    list $status [vt::test::contents $folder]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {1 kept}

# A folder that cannot be made, with its parent made first as mkdir -p would
test netlist-4.6 {a folder that cannot be made leaves none of the folders made for it} -setup {
    set folder [vt::test::scratch netlist]
    set child [interp create]
    foreach part {place netlist} {
        $child eval [list source [file join $vt::test::tile $part.tcl]]
    }
    $child eval {
        rename file real_file
        proc file {command args} {
            if {$command ne "mkdir"} {
                return [real_file $command {*}$args]
            }
            set target [lindex $args 0]
            real_file mkdir [real_file dirname $target]
            return -code error -errorcode {POSIX EACCES {permission denied}} \
                "can't create directory \"$target\": permission denied"
        }
    }
} -body {
    set target [file join $folder a b]
    set status [catch {
        $child eval [list vt::netlist::write [$child eval {vt::place::entry {ring p 10 6}}] $target]
    } message]
    list $status [expr {$message eq "outdir: cannot make the folder '$target': permission denied"}] \
        [vt::test::contents $folder]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {1 1 {}}

cleanupTests
