// an_aoi21_x1: Y = !((A1 & A2) | B1) (function model)
`timescale 1ns/1ps
module an_aoi21_x1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;
  assign Y = ~((A1 & A2) | B1);
endmodule
