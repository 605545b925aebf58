// the latch takes GATE & SCE, so SCE is no test pin ORed before it
`timescale 1ns/10ps
`celldefine
module cg_and (GCLK, GATE, CLK, SCE);
	output GCLK;
	input GATE, CLK, SCE;
	reg notifier;
	wire int_fwire_clk, int_fwire_test, int_fwire_int_GATE;

	not (int_fwire_clk, CLK);
	and (int_fwire_test, GATE, SCE);
	ihp_latch (int_fwire_int_GATE, notifier, int_fwire_clk, int_fwire_test);
	and (GCLK, CLK, int_fwire_int_GATE);
endmodule
`endcelldefine
