// INV_8: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module INV_8 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.061, 0.059);
  endspecify
endmodule
`endcelldefine
