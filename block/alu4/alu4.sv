// 4-bit ALU: the sum or the difference of A and B, with the comparator flags of A against B
module alu4 (
    input  logic [3:0] A,
    input  logic [3:0] B,
    input  logic       OP,
    output logic [3:0] Y,
    output logic       CO,
    output logic       GT,
    output logic       EQ,
    output logic       LT,
    output logic       VALID
);
  // OP = 0 adds, OP = 1 subtracts; CO is the carry of the sum or the borrow of the difference
  assign {CO, Y} = OP ? {1'b0, A} - {1'b0, B} : {1'b0, A} + {1'b0, B};
  assign GT = A > B;
  assign EQ = A == B;
  assign LT = A < B;
  assign VALID = 1'b1;
endmodule
