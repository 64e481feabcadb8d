# Op-amp model comparison

namespace eval vt::vacompare {
    # figure, kind of limit, limit and unit; a relative limit is a fraction of the transistor figure
    variable tolerances {
        ol_gain_db absolute 1.0 dB
        ugf_mhz relative 0.10 MHz
        out_cm_mv absolute 10.0 mV
        idd_ma relative 0.05 mA
        slew_v_us relative 0.20 V/us
    }
}

# Names of the compared figures, in table order
proc vt::vacompare::names {} {
    variable tolerances
    set result {}
    foreach {name kind limit unit} $tolerances {
        lappend result $name
    }
    return $result
}

# Read the compared figures of one view from ngspice's output
#
# Every figure must be printed exactly once as "name = number", with a
# finite number. A line that begins with a figure's name in any other form
# is garbled, and any line that reports an error voids the view.
proc vt::vacompare::figures {view text} {
    set names [names]
    set printed [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {error} $line]} {
            error "$view: ngspice reported: $line"
        }
        if {[lindex [split $line " ="] 0] ni $names} {
            continue
        }
        if {![regexp {^(\w+) += +([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$} $line -> name value]
                || $name ni $names || !(abs(double($value)) < 1e300)} {
            error "$view: garbled line: $line"
        }
        dict lappend printed $name $value
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "$view: no $name"
        }
        set values [dict get $printed $name]
        if {[llength $values] != 1} {
            error "$view: $name printed [llength $values] times"
        }
        dict set result $name [expr {double([lindex $values 0])}]
    }
    return $result
}

# Compare the model's figures with the transistor-level ones
#
# Each row holds the figure, both values, the difference (model minus
# transistor), the limit on its magnitude, the unit and pass or fail.
proc vt::vacompare::compare {model transistor} {
    variable tolerances
    set rows {}
    foreach {name kind limit unit} $tolerances {
        foreach {view figures} [list model $model transistor $transistor] {
            if {![dict exists $figures $name]} {
                error "$view: no $name"
            }
        }
        set ours [dict get $model $name]
        set theirs [dict get $transistor $name]
        if {$kind eq "relative"} {
            if {!($theirs > 0)} {
                error "transistor: $name of $theirs $unit is not above 0, so a relative limit cannot apply"
            }
            set limit [expr {$limit * $theirs}]
        }
        set difference [expr {$ours - $theirs}]
        set verdict [expr {abs($difference) <= $limit ? "pass" : "fail"}]
        lappend rows [list $name $ours $theirs $difference $limit $unit $verdict]
    }
    return $rows
}

# Format comparison rows as a table
proc vt::vacompare::table {rows} {
    set lines [list [format "%-11s %12s %12s %12s %12s  %-6s %s" figure model transistor difference limit unit verdict]]
    foreach row $rows {
        lassign $row name ours theirs difference limit unit verdict
        lappend lines [format "%-11s %12.5g %12.5g %12.4g %12.4g  %-6s %s" \
            $name $ours $theirs $difference $limit $unit $verdict]
    }
    return [join $lines \n]
}

# Check the model's ngspice output against the transistor-level one
#
# The result is the table of every figure. Any figure outside its limit is
# an error that names each one.
proc vt::vacompare::check {model_text transistor_text} {
    set rows [compare [figures model $model_text] [figures transistor $transistor_text]]
    set failed {}
    foreach row $rows {
        lassign $row name ours theirs difference limit unit verdict
        if {$verdict ne "pass"} {
            lappend failed [format "%s is %.5g %s in the model and %.5g %s in the transistor view, %.4g %s apart, beyond %.4g %s" \
                $name $ours $unit $theirs $unit [expr {abs($difference)}] $unit $limit $unit]
        }
    }
    if {[llength $failed]} {
        error "[join $failed {; }]\n[table $rows]"
    }
    return [table $rows]
}

# Compare two saved ngspice outputs from the command line
if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/vacompare.tcl MODEL_OUTPUT TRANSISTOR_OUTPUT"
        exit 2
    }
    set texts {}
    foreach path $argv {
        if {[catch {open $path r} channel]} {
            puts stderr "error: $channel"
            exit 1
        }
        lappend texts [read $channel]
        close $channel
    }
    if {[catch {vt::vacompare::check {*}$texts} message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts $message
}
