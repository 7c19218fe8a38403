// the routed block: the comparator, with the row cells that synthesis does not choose placed
// by hand (block/README.md lists them)
module comparator_top (
    input  logic [3:0] A,
    input  logic [3:0] B,
    output logic       GT,
    output logic       EQ,
    output logic       LT
);
  logic gt_core;

  comparator core (.A(A), .B(B), .GT(gt_core), .EQ(EQ), .LT(LT));

  // a drive-4 buffer on an output
  (* keep *) an_buf_x4 gt_buffer (.A(gt_core), .X(GT));
  // one tap column and one single-site fill
  (* keep *) an_tap tap ();
  (* keep *) an_fill1 fill ();
endmodule
