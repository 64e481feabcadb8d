# Flat layout and extraction of one cell

# Read the cell name, the folder of built .mag files and the output folder
if {[catch {
    set cell $env(VT_CELL)
    set out [file normalize $env(VT_OUT)]
    addpath [file normalize $env(VT_MAG)]
    if {![file isfile [file join $env(VT_MAG) $cell.mag]]} {
        error "missing: no layout '$cell.mag' in $env(VT_MAG)"
    }

    # Work in an empty folder, because Magic reads a cell from the working
    # folder before the search path, and the outputs carry the cell's name
    set stage [file join $out stage $cell]
    file delete -force $stage
    file mkdir $stage
    cd $stage

    # Flatten into a cell of its own
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    save ${cell}_flat

    # Extract without resistance
    extract do local
    extract no resistance
    extract all
    file rename -force ${cell}_flat.mag [file join $out $cell.mag]
    file rename -force ${cell}_flat.ext [file join $out $cell.ext]
    cd $out
    file delete -force $stage
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
