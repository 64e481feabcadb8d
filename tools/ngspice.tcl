# ngspice runs of the characterisation and sizing scripts

namespace eval vt::ngspice {}

# Refuse a log that reports a failed analysis or a missing vector
#
# ngspice writes its notes on gmin and source stepping to standard error,
# so a line there that begins with "Note:" is passed over. A failed step is
# a warning and stops the run. fail is the caller's command that stops with
# a message.
proc vt::ngspice::check_log {stdout stderr fail} {
    foreach line [split $stderr \n] {
        if {[string trim $line] ne "" && ![string match "Note: *" $line]} {
            {*}$fail "ngspice: [string trim $line]"
        }
    }
    foreach line [split $stdout \n] {
        foreach pattern {
            {\merror} {warning} {abort} {no convergence} {too small} {singular}
            {not available} {no such} {failed}
        } {
            if {[regexp -nocase -- $pattern $line]} {
                {*}$fail "ngspice: [string trim $line]"
            }
        }
    }
}

# Read a file whole
proc vt::ngspice::slurp {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Run run.sp of a folder with one thread and return its standard output
#
# A run that does not start, ends with a non-zero status or leaves a log
# that check_log refuses stops through the caller's fail command.
proc vt::ngspice::run {folder ngspice fail} {
    set out [file join $folder run.out]
    set err [file join $folder run.err]
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env OMP_NUM_THREADS=1 $ngspice -b run.sp < /dev/null > $out 2> $err
        } message options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        {*}$fail "ngspice in $folder: $message"
    }
    set stdout [slurp $out]
    set stderr [slurp $err]
    if {$status} {
        {*}$fail "ngspice in $folder exited with [lindex [dict get $options -errorcode] 2]: [string trim $stderr]"
    }
    check_log $stdout $stderr $fail
    return $stdout
}
