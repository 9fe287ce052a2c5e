// Wake sequencer reset test
`timescale 1ps/1fs

module sequencer_reset_tb;

  localparam realtime PERIOD = 10000;
  localparam int SETTLE_CYCLES = 3;

  logic clk = 0;
  logic en;
  logic ready;
  real outp, outn;

  `include "sequencer_lane.svh"

  always #(PERIOD / 2) clk = !clk;

  function automatic int unknown(input string name, input logic value);
    $display("%s: %b", name, value);
    return $isunknown(value) ? 1 : 0;
  endfunction

  initial begin
    int count;

    // Drive en from X to 0 after time 0, so that the edge is seen, and before the first clock edge
    en = 1'bx;
    #(PERIOD / 10);
    en = 0;
    $display("sequencer_reset_tb: en low at %.1f ns, outputs read %0d cycles later", $realtime / 1000.0,
             SETTLE_CYCLES);

    // Read the outputs a few cycles later, between clock edges
    repeat (SETTLE_CYCLES) @(posedge clk);
    #(PERIOD / 4);
    count = unknown("charge", dut.sequencer.charge) + unknown("bypass", dut.sequencer.bypass)
          + unknown("sequencer ready", dut.sequencer.ready) + unknown("ready pin", ready);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
