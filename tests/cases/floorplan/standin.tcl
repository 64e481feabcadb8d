# Stand-in top cell for the floorplan picture

# Read the folder of built .mag files and the output folder
if {[catch {
    set mag [file normalize $env(VT_MAG)]
    set out [file normalize $env(VT_OUT)]
    set placements {
        XCC vt_caparray_s10_u2x8 0 0
        XM1M2 vt_pair_n_w5_l2_f16_r2 0 18400
        XRZ vt_resarray_w1p41_l4_u2x4 10800 18400
    }
    foreach {id cell x y} $placements {
        if {![file isfile [file join $mag $cell.mag]]} {
            error "missing: no layout '$cell.mag' in $mag"
        }
    }
    addpath $mag

    # Work in an empty folder, because Magic reads a cell from the working
    # folder before the search path
    set stage [file join $out stage floorplan_standin]
    file delete -force $stage
    file mkdir $stage [file join $out gds]
    cd $stage

    # Place each primitive by its lower-left corner in internal units (5 nm)
    load floorplan_standin
    snap internal
    foreach {id cell x y} $placements {
        getcell $cell child ll parent $x $y
        identify $id
        puts "placed $id ($cell)"
    }

    # Write the GDS
    gds write floorplan_standin.gds
    file rename -force floorplan_standin.gds [file join $out gds floorplan_standin.gds]
    cd $out
    file delete -force $stage
    puts "wrote [file join $out gds floorplan_standin.gds]"
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
