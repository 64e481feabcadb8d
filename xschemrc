# Project xschemrc

# Start from the kit's settings and symbol libraries
source [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

# Add the project, so that symbols are named from its root
set vinca_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$vinca_root
set XSCHEM_START_WINDOW [file join $vinca_root blocks opamp opamp.sch]
set netlist_dir [file join $vinca_root build xschem]
