// AOI21_4: written by amplegate.verilog from the function string
`timescale 1ns/1ps
`celldefine
module AOI21_4 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;

  assign Y = ~((A1 & A2) | B1);
endmodule
`endcelldefine
