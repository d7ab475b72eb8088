// INV_8: written by amplegate.verilog from the function string
`timescale 1ns/1ps
`celldefine
module INV_8 (Y, A);
  output Y;
  input A;

  assign Y = ~A;
endmodule
`endcelldefine
