// BUF_8: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module BUF_8 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    (A => X) = (0.117, 0.124);
  endspecify
endmodule
`endcelldefine
