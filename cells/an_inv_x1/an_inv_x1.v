// an_inv_x1: Y = !A (function model)
`timescale 1ns/1ps
module an_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
