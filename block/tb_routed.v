// a routed block, with the delays of its SDF, against its RTL over every input vector;
// tb_design.vh (written by block/icarus.py) declares the stimulus and outputs, instantiates the
// device and the reference, and defines the SHOW_ macros that print them
`timescale 1ns/1ps
module tb_routed;
  // each vector held this long before its outputs are read
  localparam real HOLD = 20.0;

`include "tb_design.vh"

  reg [8*1024-1:0] sdf;
  integer vector, equal, unequal, unknown, traced, latest_vector;
  realtime applied, latest;

  // the latest change of the device's outputs after its input change; with +trace=N, each
  // change while vector N is held
  always @(device_outputs)
    if (vector >= 0) begin
      if ($realtime - applied > latest) begin
        latest = $realtime - applied;
        latest_vector = vector;
      end
      if (vector == traced)
        $display("trace: vector %0d ", vector, `SHOW_INPUTS, " ", `SHOW_DEVICE, " at %.4f ns", $realtime - applied);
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
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      applied = $realtime;
      stimulus = vector;
      #(HOLD);
      if ((^device_outputs) === 1'bx) begin
        unknown = unknown + 1;
        $display("unknown: vector %0d ", vector, `SHOW_INPUTS, " device ", `SHOW_DEVICE);
      end else if (device_outputs !== reference_outputs) begin
        unequal = unequal + 1;
        $display("unequal: vector %0d ", vector, `SHOW_INPUTS, " device ", `SHOW_DEVICE, " reference ",
                 `SHOW_REFERENCE);
      end else
        equal = equal + 1;
    end
    $display("tb_routed: latest output change %.4f ns after its input change, vector %0d; each vector held %.4f ns",
             latest, latest_vector, HOLD);
    $display("tb_routed: %0d of %0d vectors equal, %0d unequal, %0d unknown", equal, VECTORS, unequal, unknown);
    $finish;
  end
endmodule
