# sta -no_init -no_splash -exit vemta/tcl/time.tcl with VEMTA_LIBERTY, VEMTA_NETLIST, VEMTA_TOP,
# VEMTA_CLOCK, VEMTA_CLOCK_SLEW (ns) and VEMTA_LOAD (pF) set
source [file join [file dirname [info script]] design.tcl]

report_checks -path_delay max -to [all_outputs] -fields {slew cap input_pins} -digits 6
report_checks -path_delay min -to [all_outputs] -fields {slew cap input_pins} -digits 6
