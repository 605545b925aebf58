# sourced by time.tcl and pocv.tcl: the library, the mapped netlist and its clock, inputs and loads
read_liberty $::env(VEMTA_LIBERTY)
read_verilog $::env(VEMTA_NETLIST)
link_design $::env(VEMTA_TOP)

set clock_port [get_ports $::env(VEMTA_CLOCK)]
set data_ports [delete_from_list [all_inputs] $clock_port]
create_clock -name clock -period 10 $clock_port
set_clock_transition $::env(VEMTA_CLOCK_SLEW) [get_clocks clock]
set_input_transition $::env(VEMTA_CLOCK_SLEW) $data_ports
set_input_delay 0 -clock clock $data_ports
set_output_delay 0 -clock clock [all_outputs]
set_load $::env(VEMTA_LOAD) [all_outputs]
