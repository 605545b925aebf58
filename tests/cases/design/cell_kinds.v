module shift_register (
  input clock,
  input reset_b,
  input data,
  output out
);
  reg [3:0] stages;

  always @(posedge clock or negedge reset_b)
    if (!reset_b)
      stages <= 4'b0;
    else
      stages <= {stages[2:0], data};

  assign out = stages[3];
endmodule

// yosys infers no scan flop, so the chain instantiates sg13g2_sdfbbp_1
module scan_chain (
  input clock,
  input reset_b,
  input scan_enable,
  input scan_in,
  input [2:0] data,
  output scan_out
);
  wire [2:0] stages;

  sg13g2_sdfbbp_1 first (.CLK(clock), .D(data[0]), .SCD(scan_in), .SCE(scan_enable),
                         .RESET_B(reset_b), .SET_B(1'b1), .Q(stages[0]), .Q_N());
  sg13g2_sdfbbp_1 second (.CLK(clock), .D(data[1]), .SCD(stages[0]), .SCE(scan_enable),
                          .RESET_B(reset_b), .SET_B(1'b1), .Q(stages[1]), .Q_N());
  sg13g2_sdfbbp_1 third (.CLK(clock), .D(data[2]), .SCD(stages[1]), .SCE(scan_enable),
                         .RESET_B(reset_b), .SET_B(1'b1), .Q(stages[2]), .Q_N());

  assign scan_out = stages[2];
endmodule

module latch_stage (
  input clock,
  input reset_b,
  input data,
  output out
);
  reg launch, latched, capture;

  always @(posedge clock or negedge reset_b)
    if (!reset_b)
      launch <= 1'b0;
    else
      launch <= data;

  // the library's latch is transparent high, so this one gets an inverter on its gate
  always @*
    if (!clock)
      latched = launch;

  always @(posedge clock or negedge reset_b)
    if (!reset_b)
      capture <= 1'b0;
    else
      capture <= latched;

  assign out = capture;
endmodule

// a johnson counter, whose only logic is its inverted feedback
module gated_counter (
  input clock,
  input reset_b,
  input enable,
  output [3:0] count
);
  reg [3:0] count;

  always @(posedge clock or negedge reset_b)
    if (!reset_b)
      count <= 4'b0;
    else if (enable)
      count <= {count[2:0], ~count[3]};
endmodule

module cell_kinds (
  input clock,
  input reset_b,
  input data,
  input scan_enable,
  input scan_in,
  input enable,
  output shifted,
  output scan_out,
  output latched,
  output [3:0] count
);
  shift_register shift_register (.clock(clock), .reset_b(reset_b), .data(data), .out(shifted));
  scan_chain scan_chain (.clock(clock), .reset_b(reset_b), .scan_enable(scan_enable), .scan_in(scan_in),
                         .data({3{data}}), .scan_out(scan_out));
  latch_stage latch_stage (.clock(clock), .reset_b(reset_b), .data(data), .out(latched));
  gated_counter gated_counter (.clock(clock), .reset_b(reset_b), .enable(enable), .count(count));
endmodule
