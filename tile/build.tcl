# Layout generator

source [file join [file dirname [file normalize [info script]]] draw.tcl]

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
