// Divider-control block
`timescale 1ns/1ps

module divctl (
  input        CLK,
  input        RESET_B,
  input  [4:0] P,
  output       TC,
  output       MOD
);

  reg  [4:0] count_q;
  reg        last_b_q;
  reg  [4:0] half_q;
  reg        tc_q;
  reg        mod_b_q;

  wire [4:0] count_d;
  wire       last_b_d;
  wire [4:0] half_d;
  wire       tc_d;
  wire       mod_b_d;
  wire       reset_b;

  divctl_logic logic_0 (
    .P(P), .RESET_B(RESET_B),
    .count_q(count_q), .last_b_q(last_b_q), .half_q(half_q), .tc_q(tc_q), .mod_b_q(mod_b_q),
    .count_d(count_d), .last_b_d(last_b_d), .half_d(half_d), .tc_d(tc_d), .mod_b_d(mod_b_d),
    .reset_b_d(reset_b), .TC(TC), .MOD(MOD)
  );

  // Registers, cleared while RESET_B is low
  always @(posedge CLK or negedge reset_b) begin
    if (!reset_b) begin
      count_q  <= 5'd0;
      last_b_q <= 1'b0;
      half_q   <= 5'd0;
      tc_q     <= 1'b0;
      mod_b_q  <= 1'b0;
    end else begin
      count_q  <= count_d;
      last_b_q <= last_b_d;
      half_q   <= half_d;
      tc_q     <= tc_d;
      mod_b_q  <= mod_b_d;
    end
  end

endmodule
