// 4-bit unsigned magnitude comparator
module comparator (
    input  logic [3:0] A,
    input  logic [3:0] B,
    output logic       GT,
    output logic       EQ,
    output logic       LT
);
  assign GT = A > B;
  assign EQ = A == B;
  assign LT = A < B;
endmodule
