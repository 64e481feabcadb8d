# Records of a flat .ext file, shared by the layout check and the ring net check

namespace eval vt::ext {}

# Read a .ext file into a list of line numbers and records, a pair for each
# line that is not blank. A missing or empty file fails, and so does a line
# that is not a list of fields or that starts with a keyword not in keywords.
proc vt::ext::records {path keywords} {
    if {![file isfile $path]} {
        error "missing: no extraction file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "garbled: line $number of '$path' is not a list of fields"
        }
        set keyword [lindex $line 0]
        if {$keyword ni $keywords} {
            error "garbled: line $number of '$path' starts with unknown '$keyword'"
        }
        lappend records $number $line
    }
    if {[llength $records] == 0} {
        error "empty: the extraction file '$path' holds nothing"
    }
    return $records
}
