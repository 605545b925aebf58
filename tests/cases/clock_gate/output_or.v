// GCLK is CLK | latch, which is not the AND of a latch_posedge gate
`timescale 1ns/10ps
`celldefine
module cg_or (GCLK, GATE, CLK, SCE);
	output GCLK;
	input GATE, CLK, SCE;
	reg notifier;
	wire int_fwire_clk, int_fwire_test, int_fwire_int_GATE;

	not (int_fwire_clk, CLK);
	or (int_fwire_test, GATE, SCE);
	ihp_latch (int_fwire_int_GATE, notifier, int_fwire_clk, int_fwire_test);
	or (GCLK, CLK, int_fwire_int_GATE);
endmodule
`endcelldefine
