// AOI21_4: written by amplegate.verilog from the function string, delays from amplegate_typ_1p20V_25C.lib
`timescale 1ns/1ps
`celldefine
module AOI21_4 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;

  assign Y = ~((A1 & A2) | B1);

  specify
    (A1 => Y) = (0.106, 0.098);
    (A2 => Y) = (0.114, 0.099);
    (B1 => Y) = (0.108, 0.072);
  endspecify
endmodule
`endcelldefine
