// an_buf_x4: X = A (function model)
`timescale 1ns/1ps
module an_buf_x4 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
