# Shared test helpers

package require tcltest

namespace eval vt::test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tile [file join $root tile]
}

# Source product files from tile/ at global level
proc vt::test::use {args} {
    variable tile
    foreach part $args {
        uplevel #0 [list source [file join $tile $part.tcl]]
    }
}

# Make an empty folder with a unique name in the system temporary folder
proc vt::test::scratch {label} {
    close [file tempfile path vinca-$label-]
    file delete $path
    file mkdir $path
    return $path
}

# Read a whole file
proc vt::test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Every file and folder below a folder, hidden ones included, relative to it
proc vt::test::contents {folder {prefix ""}} {
    set result {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set tail [file tail $path]
        if {$tail in {. ..}} {
            continue
        }
        set relative [file join {*}$prefix $tail]
        lappend result $relative
        if {[file isdirectory $path] && [file type $path] ne "link"} {
            lappend result {*}[contents $path [list {*}$prefix $tail]]
        }
    }
    return [lsort $result]
}

# Layout files (.mag and .gds) anywhere below a folder
proc vt::test::layout_files {folder} {
    set result {}
    foreach path [contents $folder] {
        if {[file extension $path] in {.mag .gds}} {
            lappend result $path
        }
    }
    return $result
}

# Evaluate a script in the caller with some environment variables set
proc vt::test::with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name [list 1 $::env($name)]
        } else {
            dict set saved $name [list 0 {}]
        }
        set ::env($name) $value
    }
    try {
        return [uplevel 1 $script]
    } finally {
        dict for {name state} $saved {
            lassign $state present value
            if {$present} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}

# Evaluate a script in the caller with some environment variables unset
proc vt::test::without_env {names script} {
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    try {
        return [uplevel 1 $script]
    } finally {
        dict for {name value} $saved {
            set ::env($name) $value
        }
    }
}

# Run a command, returning its exit status, standard output and standard error
#
# Both streams go to files, so a command that writes to standard error is
# not taken as failing, and its exit status is read from CHILDSTATUS.
proc vt::test::run {args} {
    set folder [scratch run]
    set out [file join $folder stdout]
    set err [file join $folder stderr]
    set status 0
    try {
        if {[catch {exec {*}$args < /dev/null > $out 2> $err} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $options $message
            }
            set status [lindex $code 2]
        }
        return [dict create status $status stdout [slurp $out] stderr [slurp $err]]
    } finally {
        file delete -force $folder
    }
}

# Run tile/generate.tcl with the given arguments for the sky130A kit
proc vt::test::generate {args} {
    variable tile
    with_env {PDK sky130A} {
        run [info nameofexecutable] [file join $tile generate.tcl] {*}$args
    }
}

# Run the layout generator in Magic, returning its exit status and output
proc vt::test::magic {spec out kit} {
    return [magic_with [list VT_SPEC $spec VT_OUT $out PDK $kit]]
}

# Run the layout generator in Magic with some variables set and others unset
proc vt::test::magic_with {settings {unset {}}} {
    variable tile
    if {[auto_execok magic] eq ""} {
        error "magic: not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT: not set"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        error "PDK_ROOT: no sky130A.magicrc at $rcfile"
    }
    set command [list magic -dnull -noconsole -rcfile $rcfile [file join $tile build.tcl]]

    # Magic 8.3 crashes at start-up when HOME is unset, so an unset HOME is
    # given an empty value for the run.
    if {![info exists ::env(HOME)]} {
        lappend settings HOME ""
    }
    set status [with_env $settings {
        without_env $unset {
            catch {exec {*}$command < /dev/null 2>@1} output options
        }
    }]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}
