// FILL: written by amplegate.verilog, a cell with no logic
`timescale 1ns/1ps
`celldefine
module FILL ();
endmodule
`endcelldefine
