// the routed comparator_top, with the delays of its SDF, against the RTL comparator over every
// input vector
`timescale 1ns/1ps
module tb_routed;
  // each vector held this long before its outputs are read
  localparam real HOLD = 20.0;

  reg [3:0] a, b;
  wire gt, eq, lt;
  wire gt_reference, eq_reference, lt_reference;

  comparator_top device (.A(a), .B(b), .GT(gt), .EQ(eq), .LT(lt));
  comparator reference (.A(a), .B(b), .GT(gt_reference), .EQ(eq_reference), .LT(lt_reference));

  reg [8*1024-1:0] sdf;
  integer vector, equal, unequal, unknown, traced, latest_vector;
  realtime applied, latest;

  // the latest change of the device's outputs after its input change; with +trace=N, each
  // change while vector N is held
  always @(gt or eq or lt)
    if (vector >= 0) begin
      if ($realtime - applied > latest) begin
        latest = $realtime - applied;
        latest_vector = vector;
      end
      if (vector == traced)
        $display("trace: vector %0d A=%0d B=%0d GT=%b EQ=%b LT=%b at %.4f ns", vector, a, b, gt, eq, lt,
                 $realtime - applied);
    end

  initial begin
    if (!$value$plusargs("sdf=%s", sdf))
      $fatal(1, "tb_routed: no +sdf=FILE");
    if (!$value$plusargs("trace=%d", traced))
      traced = -1;
    $sdf_annotate(sdf, device);
    equal = 0;
    unequal = 0;
    unknown = 0;
    latest = 0.0;
    latest_vector = -1;
    for (vector = 0; vector < 256; vector = vector + 1) begin
      applied = $realtime;
      {a, b} = vector;
      #(HOLD);
      if ((^{gt, eq, lt}) === 1'bx) begin
        unknown = unknown + 1;
        $display("unknown: vector %0d A=%0d B=%0d device GT=%b EQ=%b LT=%b", vector, a, b, gt, eq, lt);
      end else if ({gt, eq, lt} !== {gt_reference, eq_reference, lt_reference}) begin
        unequal = unequal + 1;
        $display("unequal: vector %0d A=%0d B=%0d device GT=%b EQ=%b LT=%b reference GT=%b EQ=%b LT=%b",
                 vector, a, b, gt, eq, lt, gt_reference, eq_reference, lt_reference);
      end else
        equal = equal + 1;
    end
    $display("tb_routed: latest output change %.4f ns after its input change, vector %0d; each vector held %.4f ns",
             latest, latest_vector, HOLD);
    $display("tb_routed: %0d of 256 vectors equal, %0d unequal, %0d unknown", equal, unequal, unknown);
    $finish;
  end
endmodule
