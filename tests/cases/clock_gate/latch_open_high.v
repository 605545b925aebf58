// the latch is transparent while CLK is high, so the AND with CLK is no latch_posedge gate
`timescale 1ns/10ps
`celldefine
module cg_high (GCLK, GATE, CLK, SCE);
	output GCLK;
	input GATE, CLK, SCE;
	reg notifier;
	wire int_fwire_test, int_fwire_int_GATE;

	or (int_fwire_test, GATE, SCE);
	ihp_latch (int_fwire_int_GATE, notifier, CLK, int_fwire_test);
	and (GCLK, CLK, int_fwire_int_GATE);
endmodule
`endcelldefine
