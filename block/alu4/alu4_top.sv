// the routed block: the ALU alone, under its own name so that Icarus can hold it beside the RTL
module alu4_top (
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
  alu4 core (.*);
endmodule
