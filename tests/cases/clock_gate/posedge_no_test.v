// a clock gate with no test pin: the latch takes GATE alone
`timescale 1ns/10ps
`celldefine
module cg_plain (GCLK, GATE, CLK);
	output GCLK;
	input GATE, CLK;
	reg notifier;
	wire int_fwire_clk, int_fwire_int_GATE;

	not (int_fwire_clk, CLK);
	ihp_latch (int_fwire_int_GATE, notifier, int_fwire_clk, GATE);
	and (GCLK, CLK, int_fwire_int_GATE);
endmodule
`endcelldefine
