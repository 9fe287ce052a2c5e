// Wake sequencer bench
`timescale 1ps/1fs

module sequencer_tb;

  localparam realtime PERIOD = 10000;
  localparam realtime SKEW = 100;
  localparam realtime SAMPLE_DELAY = 1000;
  localparam realtime DIP = 20000;

  // Cycle 0 is the second rising clock edge after en rises, where the second synchronizer flop goes high.
  localparam int SYNC_EDGES = 2;

  // Phase boundaries in cycles after the synchronizer: charge, settle, hold and ready
  localparam int CHARGE_END = 4;
  localparam int BYPASS_END = 14;
  localparam int READY_START = 16;

  // Wake time from en, ns
  localparam real READY_EARLIEST_NS = 170.0;
  localparam real READY_LATEST_NS = 190.0;

  localparam int WAKE_CYCLES = 24;
  localparam int LOW_CYCLES = 4;

  logic clk = 0;
  logic en;
  logic ready;
  real outp, outn;

  string scenario = "start";
  bit sampling = 0;
  int edges = 0;
  int checks = 0;
  int failures = 0;
  int early_rises = 0;
  realtime en_rose_at = 0;
  realtime en_fell_at = 0;
  realtime ready_rose_at = -1;
  realtime ready_fell_at = -1;

  `include "sequencer_lane.svh"

  // 100 MHz clock, rising at 5 ns and every 10 ns after
  always #(PERIOD / 2) clk = !clk;

  task check(input string what, input logic seen, input logic expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("FAIL %s: %s at %.3f ns, expected %b, seen %b", scenario, what, $realtime / 1000.0, expected,
               seen);
    end
  endtask

  // Count rising edges since en last rose
  always @(posedge en) begin
    edges = 0;
    en_rose_at = $realtime;
  end

  always @(negedge en) en_fell_at = $realtime;

  always @(posedge clk) if (en === 1'b1) edges++;

  // Sample every phase output shortly after each rising edge
  always @(posedge clk) begin
    #(SAMPLE_DELAY);
    if (sampling) check_phases();
  end

  task check_phases();
    int cycle;
    bit awake;
    string when;
    cycle = edges - SYNC_EDGES;
    awake = en === 1'b1;
    if (awake) when = $sformatf("in cycle %0d", cycle);
    else when = "with en low";
    check({"charge ", when}, dut.sequencer.charge, awake && cycle >= 0 && cycle < CHARGE_END);
    check({"bypass ", when}, dut.sequencer.bypass, awake && cycle >= 0 && cycle < BYPASS_END);
    check({"sequencer ready ", when}, dut.sequencer.ready, awake && cycle >= READY_START);
    check({"ready pin ", when}, ready, awake && cycle >= READY_START);
  endtask

  always @(posedge ready) ready_rose_at = $realtime;
  always @(negedge ready) ready_fell_at = $realtime;

  // Record every rise of either ready before the full count or with en low
  always @(posedge ready) if (sampling) judge_rise("ready pin", ready);
  always @(posedge dut.sequencer.ready) if (sampling) judge_rise("sequencer ready", dut.sequencer.ready);

  task judge_rise(input string name, input logic value);
    if (!(en === 1'b1 && edges >= SYNC_EDGES + READY_START)) begin
      early_rises++;
      $display("%s: %s went %b at %.3f ns, %0d edges after en rose, en %b", scenario, name, value,
               $realtime / 1000.0, edges, en);
    end
  endtask

  // Raise en a skew before or after a rising edge
  task raise_en(input bit before_edge);
    @(posedge clk);
    if (before_edge) #(PERIOD - SKEW);
    else #(SKEW);
    ready_rose_at = -1;
    en = 1;
  endtask

  // One cycle after en fell: ready gone within the cycle, every phase output low
  task check_off(input bit ready_was_high);
    check("ready pin one cycle after en fell", ready, 1'b0);
    check("charge one cycle after en fell", dut.sequencer.charge, 1'b0);
    check("bypass one cycle after en fell", dut.sequencer.bypass, 1'b0);
    check("sequencer ready one cycle after en fell", dut.sequencer.ready, 1'b0);
    if (ready_was_high) begin
      checks++;
      if (ready_fell_at < en_fell_at) begin
        failures++;
        $display("FAIL %s: ready expected to fall within %.0f ns of en, seen no fall", scenario, PERIOD / 1000.0);
      end else if (ready_fell_at - en_fell_at > PERIOD) begin
        failures++;
        $display("FAIL %s: ready expected to fall within %.0f ns of en, seen a fall after %.3f ns", scenario,
                 PERIOD / 1000.0, (ready_fell_at - en_fell_at) / 1000.0);
      end
    end
  endtask

  // Lower en mid-cycle
  task lower_en();
    bit ready_was_high;
    @(posedge clk);
    #(PERIOD / 2 - SKEW);
    ready_was_high = ready === 1'b1;
    en = 0;
    #(PERIOD);
    check_off(ready_was_high);
  endtask

  // Hold en through the wake, then judge the wake time and any early rise
  task finish_wake();
    real wake_ns;
    repeat (WAKE_CYCLES) @(posedge clk);
    #(SAMPLE_DELAY + SKEW);
    wake_ns = (ready_rose_at - en_rose_at) / 1000.0;
    checks++;
    if (ready_rose_at < en_rose_at || wake_ns < READY_EARLIEST_NS || wake_ns > READY_LATEST_NS) begin
      failures++;
      if (ready_rose_at < en_rose_at)
        $display("FAIL %s: ready expected %.0f to %.0f ns after en, seen no rise", scenario, READY_EARLIEST_NS,
                 READY_LATEST_NS);
      else
        $display("FAIL %s: ready expected %.0f to %.0f ns after en, seen %.3f ns", scenario, READY_EARLIEST_NS,
                 READY_LATEST_NS, wake_ns);
    end else $display("%s: ready %.3f ns after en", scenario, wake_ns);
    checks++;
    if (early_rises != 0) begin
      failures++;
      $display("FAIL %s: ready expected low until cycle %0d with en high, seen %0d early rises", scenario,
               READY_START, early_rises);
    end
    early_rises = 0;
  endtask

  // Full wake from a clean start, then en lowered with ready high
  task wake(input string name, input bit before_edge);
    scenario = name;
    raise_en(before_edge);
    finish_wake();
    lower_en();
    repeat (LOW_CYCLES) @(posedge clk);
  endtask

  // en dips low for 20 ns during the wake, and the count must start again
  task dip(input string name, input int dip_cycle);
    bit ready_was_high;
    scenario = name;
    raise_en(1'b1);
    repeat (SYNC_EDGES + dip_cycle) @(posedge clk);
    #(PERIOD / 2 - SKEW);
    ready_was_high = ready === 1'b1;
    en = 0;
    #(PERIOD);
    check_off(ready_was_high);
    #(DIP - PERIOD);
    ready_rose_at = -1;
    en = 1;
    finish_wake();
    lower_en();
    repeat (LOW_CYCLES) @(posedge clk);
  endtask

  initial begin
    $display("sequencer_tb: 100 MHz clock, en raised %.1f ns from a rising edge", SKEW / 1000.0);
    en = 0;
    repeat (LOW_CYCLES) @(posedge clk);
    sampling = 1;

    wake("en raised just before an edge", 1'b1);
    wake("en raised just after an edge", 1'b0);
    dip("en dipped in the charge phase", 2);
    dip("en dipped in the settle phase", 7);
    dip("en dipped in the hold phase", 14);
    dip("en dipped after ready", 20);

    sampling = 0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
