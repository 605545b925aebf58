# sta -no_init -no_splash -exit tests/cases/design/time.tcl with the variables of vemta/tcl/time.tcl and
# VEMTA_PARTS, the instances whose registers are timed among themselves
# the mode is set before the library is read, as in vemta/tcl/pocv.tcl
set sta_pocv_mode normal
puts "pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"

source [file join [file dirname [info script]] .. .. .. vemta tcl design.tcl]

# the worst path into each register of a part from the part's own registers
foreach part $::env(VEMTA_PARTS) {
  set registers {}
  foreach register [all_registers -cells] {
    if {[string match $part/* [get_full_name $register]]} {
      lappend registers $register
    }
  }
  puts "part $part"
  if {$registers ne {}} {
    report_checks -path_delay max -from $registers -to $registers -group_path_count 100 -endpoint_path_count 1 \
      -fields {input_pin variation} -digits 6
  }
}
