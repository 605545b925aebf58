// a test input: a scan flop with set and reset whose clear is wrongly taken from RESET_B high
module sg13g2_sdfbbp_1 (Q, Q_N, CLK, D, RESET_B, SCD, SCE, SET_B);
	output Q, Q_N;
	input CLK, D, RESET_B, SCD, SCE, SET_B;
	reg notifier;
	wire data, stored, stored_n, clear, preset, xcr;
	ihp_mux2 (data, D, SCD, SCE);
	not (preset, SET_B);
	buf (clear, RESET_B);
	buf (xcr, 0);
	ihp_dff_sr_1 (stored, notifier, CLK, data, preset, clear, xcr);
	buf (Q, stored);
	not (stored_n, stored);
	buf (Q_N, stored_n);
endmodule
