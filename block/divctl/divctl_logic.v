// Divider-control next-state logic

// Every *_q input is a register output and every *_d output a register input.
// The count runs from N down to 1, and mod_b holds MOD inverted, so MOD is
// high while RESET_B is low.
module divctl_logic (
  input  [4:0] P,
  input        RESET_B,
  input  [4:0] count_q,
  input        last_b_q,
  input  [4:0] half_q,
  input        tc_q,
  input        mod_b_q,
  output [4:0] count_d,
  output       last_b_d,
  output [4:0] half_d,
  output       tc_d,
  output       mod_b_d,
  output       reset_b_d,
  output       TC,
  output       MOD
);

  wire last = ~last_b_q;
  wire p0_b = ~P[0];
  wire c0_b = ~count_q[0];
  wire high;
  wire unused_low;
  wire upper_zero;
  wire c10_nand;
  wire [4:0] dec;
  wire match_b;
  wire mod = ~mod_b_q;

  // Constant input of the count-2 decode
  (* dont_touch = 1 *)
  TIEHL u_tie (.HI(high), .LO(unused_low));

  // Count minus one
  assign dec[0] = c0_b;

  (* dont_touch = 1 *)
  NAND2_4 u_dec1_nand (.Y(c10_nand), .A(count_q[1]), .B(count_q[0]));

  (* dont_touch = 1 *)
  OAI21_4 u_dec1_xnor (.Y(dec[1]), .A1(count_q[1]), .A2(count_q[0]), .B1(c10_nand));

  assign dec[2] = count_q[2] ^ ~(|count_q[1:0]);
  assign dec[3] = count_q[3] ^ ~(|count_q[2:0]);
  assign dec[4] = count_q[4] ^ ~(|count_q[3:0]);

  // Reload with P after count 1
  (* dont_touch = 1 *)
  AOI22_2 u_count0_mux (.Y(count_d[0]), .A1(last), .A2(p0_b), .B1(last_b_q), .B2(count_q[0]));

  assign count_d[4:1] = last ? P[4:1] : dec[4:1];
  assign half_d = last ? {1'b0, P[4:1]} + 5'd1 : half_q;

  // Counts 2 and 1, a cycle ahead of the reload
  (* dont_touch = 1 *)
  NOR3_2 u_upper_zero (.Y(upper_zero), .A(count_q[4]), .B(count_q[3]), .C(count_q[2]));

  (* dont_touch = 1 *)
  NAND4_2 u_last_decode (.Y(last_b_d), .A(upper_zero), .B(count_q[1]), .C(c0_b), .D(high));

  assign tc_d = upper_zero & ~count_q[1] & count_q[0];

  // MOD falls after the count that half_q holds, floor(N/2) + 1, and rises at the reload
  assign match_b = (count_q != half_q);

  (* dont_touch = 1 *)
  AOI21_4 u_mod_next (.Y(mod_b_d), .A1(match_b), .A2(mod), .B1(last));

  // Output drivers and the reset fan-out
  (* dont_touch = 1 *)
  BUF_8 u_tc_drive (.X(TC), .A(tc_q));

  (* dont_touch = 1 *)
  INV_8 u_mod_drive (.Y(MOD), .A(mod_b_q));

  (* dont_touch = 1 *)
  BUF_8 u_reset_fanout (.X(reset_b_d), .A(RESET_B));

endmodule
