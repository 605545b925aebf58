# yosys -c vemta/tcl/map.tcl with VEMTA_LIBERTY, VEMTA_DESIGN, VEMTA_TOP and VEMTA_NETLIST set
set liberty $::env(VEMTA_LIBERTY)
set top $::env(VEMTA_TOP)

yosys read_liberty -lib $liberty
yosys read_verilog $::env(VEMTA_DESIGN)
yosys synth -flatten -top $top

# flops first, then whatever logic is left
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(VEMTA_NETLIST)
