// bicmos_totem: Y = !A; Y swings on VDDB, and bicmos_receiver restores VDD levels
`timescale 1ns/1ps
`celldefine
module bicmos_totem (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
