# Flat extraction of one built cell, run by Magic
#
# Environment: VT_CELL (cell name), VT_MAG (folder of the built .mag files),
# VT_OUT (folder for CELL.ext).

if {[catch {
    set cell $env(VT_CELL)
    set out [file normalize $env(VT_OUT)]
    addpath [file normalize $env(VT_MAG)]
    if {![file isfile [file join $env(VT_MAG) $cell.mag]]} {
        error "missing: no layout '$cell.mag' in $env(VT_MAG)"
    }
    file mkdir $out
    cd $out

    # Flatten, then extract without resistance
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract do local
    extract no resistance
    extract all
    file rename -force ${cell}_flat.ext $cell.ext
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
