* a made-up reset flop with three transistors, for the sensitivity arithmetic
.subckt vemta_test_flop CLK D Q Q_N RESET_B VDD VSS
X0 q_int CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 q_int D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Q RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
C0 Q VSS 1f
.ends
