module shift_register (input clk, input reset_n, input d, output q);
  reg [3:0] stages;

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      stages <= 4'b0;
    else
      stages <= {stages[2:0], d};

  assign q = stages[3];
endmodule
