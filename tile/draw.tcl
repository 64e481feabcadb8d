# Cell drawing in Magic

set here [file dirname [file normalize [info script]]]
foreach part {place geom leaf ring pair cap_layout res_layout} {
    source [file join $here $part.tcl]
}

# Draw one cell and its leaves into the working folder
proc vt::draw {placement} {
    switch -- [dict get $placement primitive] {
        pair { return [vt::pair::cell $placement] }
        mirror { return [vt::pair::mirror_cell $placement] }
        ring { return [vt::ring::cell $placement] }
        caparray { return [vt::cap::cell $placement] }
        resarray { return [vt::res::cell $placement] }
    }
    error "primitive: no drawing for '[dict get $placement primitive]'"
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

    vt::draw $placement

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
