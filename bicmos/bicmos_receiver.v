// bicmos_receiver: Y = A; A at VDDB levels, Y at VDD levels
`timescale 1ns/1ps
`celldefine
module bicmos_receiver (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
`endcelldefine
