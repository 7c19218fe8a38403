// an_nand2_x1: Y = !(A & B) (function model)
`timescale 1ns/1ps
module an_nand2_x1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
endmodule
