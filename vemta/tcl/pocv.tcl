# sta -no_init -no_splash -exit vemta/tcl/pocv.tcl with the variables of time.tcl set
# the mode is set before anything is timed, because OpenSTA 3.1 aborts in malloc when it changes after a timing update
set sta_pocv_mode normal
puts "pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"

source [file join [file dirname [info script]] design.tcl]

# the variation field puts each arc's sigma on a row of its own, and the delay column
# holds the mean plus (max) or minus (min) the quantile times that sigma
report_checks -path_delay max -to [all_outputs] -fields {slew cap input_pins variation} -digits 6
report_checks -path_delay min -to [all_outputs] -fields {slew cap input_pins variation} -digits 6

# arcs into and slews at each launching pin, printed as mean[sigma] for min:max
set launches {}
foreach end [find_timing_paths -path_delay min_max -to [all_outputs]] {
  set launch [get_full_name [get_property [lindex [get_property $end points] 0] pin]]
  if {[lsearch -exact $launches $launch] < 0} {
    lappend launches $launch
  }
}
foreach launch $launches {
  puts "launch $launch"
  report_edges -report_variance -digits 6 -to [get_pins $launch]
  report_slews -report_variance -digits 6 [get_pins $launch]
}
