// bicmos_nand2: Y = !(A & B); Y swings on VDDB, and bicmos_receiver restores VDD levels
`timescale 1ns/1ps
`celldefine
module bicmos_nand2 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
endmodule
`endcelldefine
