// the routed block: the comparator, with the row cells that synthesis does not choose placed
// by hand (block/README.md lists them)
module comparator_top (
    input  logic [3:0] A,
    input  logic [3:0] B,
    output logic       GT,
    output logic       EQ,
    output logic       LT
);
  logic gt_core, gt_buffered, eq_core, eq_inverted, lt_core, lt_inverted, tie_low;

  comparator core (.A(A), .B(B), .GT(gt_core), .EQ(eq_core), .LT(lt_core));

  // GT through the drive-4 and drive-16 buffers
  (* keep *) an_buf_x4 gt_buffer (.A(gt_core), .X(gt_buffered));
  (* keep *) an_buf_x16 gt_driver (.A(gt_buffered), .X(GT));

  // EQ through the drive-2 and drive-4 inverters
  (* keep *) an_inv_x2 eq_inverter (.A(eq_core), .Y(eq_inverted));
  (* keep *) an_inv_x4 eq_driver (.A(eq_inverted), .Y(EQ));

  // LT through a NOR2 whose other input the tie cell holds low
  assign lt_inverted = ~lt_core;
  (* keep *) an_tie tie (.HI(), .LO(tie_low));
  (* keep *) an_nor2_x1 lt_gate (.A(lt_inverted), .B(tie_low), .Y(LT));

  // one tap column and one single-site fill
  (* keep *) an_tap tap ();
  (* keep *) an_fill1 fill ();
endmodule
