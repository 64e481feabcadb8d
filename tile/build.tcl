# Layout generator

set here [file dirname [file normalize [info script]]]
foreach part {place geom leaf ring pair cap_layout res_layout} {
    source [file join $here $part.tcl]
}

# Build one cell into a staging folder, then move it into place
proc vt::build {spec out kit} {
    set placement [vt::place::entry $spec $kit]
    set name [dict get $placement name]
    set out [file normalize $out]
    set stage [file join $out stage $name]
    file delete -force $stage
    file mkdir $stage [file join $out mag] [file join $out gds]
    cd $stage

    switch -- [dict get $placement primitive] {
        pair { vt::pair::cell $placement }
        mirror { vt::pair::mirror_cell $placement }
        ring { vt::ring::cell $placement }
        caparray { vt::cap::cell $placement }
        resarray { vt::res::cell $placement }
    }

    # Write the hierarchy and its GDS, leaving out Magic's start-up cell
    load $name
    if {"(UNNAMED)" in [cellname list allcells]} {
        cellname delete "(UNNAMED)"
    }
    writeall force
    gds write $name.gds
    foreach path [glob *.mag] {
        file rename -force $path [file join $out mag [file tail $path]]
    }
    file rename -force $name.gds [file join $out gds $name.gds]
    cd $out
    file delete -force $stage
    puts "built $name"
}

# Setting of one environment variable, refused when unset or empty
proc vt::setting {name meaning} {
    if {![info exists ::env($name)]} {
        error "$name: must hold $meaning, but it is not set"
    }
    if {[string trim $::env($name)] eq ""} {
        error "$name: must hold $meaning, but it is empty"
    }
    return $::env($name)
}

# Build the catalogue entry in VT_SPEC into VT_OUT for the kit in PDK
set kit sky130A
if {[info exists env(PDK)]} {
    set kit $env(PDK)
}
if {[catch {
    set spec [vt::setting VT_SPEC "a primitive and its sizes, such as \"pair n 5 2 16 2\""]
    set out [vt::setting VT_OUT "the output folder, such as build"]
    vt::build $spec $out $kit
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
