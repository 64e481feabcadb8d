# LEF view of one block, written by Magic
#
# Usage: VT_CELL=opamp VT_MAG=build/opamp/mag VT_OUT=build/lef magic ... tools/lef.tcl
#
# The block's pins are the areas of its port labels (-pinonly), and every
# other shape of the block is an obstruction on its layer (-hide), so a
# router that places the block reaches it only at the labelled edge pins.
if {[catch {
    set cell $env(VT_CELL)
    set mag [file normalize $env(VT_MAG)]
    set out [file normalize $env(VT_OUT)]
    if {![file isfile [file join $mag $cell.mag]]} {
        error "missing: no layout '$cell.mag' in $mag"
    }
    file mkdir $out
    set target [file join $out $cell.lef]
    file delete -force $target

    # Magic reads a cell from the working folder before the search path
    cd $mag
    load $cell
    select top cell
    lef write $target -hide -pinonly
    if {![file isfile $target] || [file size $target] == 0} {
        error "missing: Magic wrote no LEF to '$target'"
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
