# yosys -c tests/cases/design/map.tcl with VEMTA_LIBERTY, VEMTA_DESIGN, VEMTA_TOP, VEMTA_NETLIST and VEMTA_STAT set
set liberty $::env(VEMTA_LIBERTY)

yosys read_liberty -lib $liberty
yosys read_verilog $::env(VEMTA_DESIGN)
yosys synth -top $::env(VEMTA_TOP)

# clock gates first, because dfflibmap would otherwise turn the enables into logic
yosys clockgate -liberty $liberty
# clockgate -liberty passes over a gate marked dont_use and then converts nothing
yosys select -assert-any t:sg13g2_slgcp_1
yosys dfflibmap -liberty $liberty
yosys techmap -map [file join [file dirname [info script]] inverter.v]
yosys opt_clean -purge

yosys check -assert
yosys select -assert-none t:\$*
yosys tee -q -o $::env(VEMTA_STAT) stat -json
yosys write_verilog -noattr -noexpr $::env(VEMTA_NETLIST)
