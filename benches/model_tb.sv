// Lane model bench
`timescale 1ps/1fs

module model_tb;

  localparam real STEP_PS = 6.25;
  localparam int CODES = 16;
  localparam int MOST_SAMPLES = 1 << 16;

  real inp = 0.0;
  real inn = 0.0;
  real outp, outn;
  logic en, ready;
  logic clk = 0;
  logic [3:0] a_index = 0;
  logic [3:0] b_index = 0;

  real record[MOST_SAMPLES];
  int length = 0;
  int lead = 0;
  int samples = 0;
  int a_first = 0;
  int a_last = CODES - 1;
  int b_first = 0;
  int b_last = CODES - 1;
  string mode, record_path, output_path;
  int output_file;

  rodlink_eq_model dut (
      .inp(inp),
      .inn(inn),
      .a0(a_index[0]),
      .a1(a_index[1]),
      .at0(a_index >= 4),
      .at1(a_index >= 8),
      .at2(a_index >= 12),
      .b0(b_index[0]),
      .b1(b_index[1]),
      .bt0(b_index >= 4),
      .bt1(b_index >= 8),
      .bt2(b_index >= 12),
      .en(en),
      .clk(clk),
      .outp(outp),
      .outn(outn),
      .ready(ready)
  );

  // 100 MHz clock
  always #5000 clk = !clk;

  task drive(input real value);
    inp = value / 2.0;
    inn = -value / 2.0;
    #(STEP_PS);
  endtask

  // Replay the record at every pair of codes in the ranges, writing the output after the lead
  task replay_run();
    for (int a = a_first; a <= a_last; a++) begin
      for (int b = b_first; b <= b_last; b++) begin
        a_index = 4'(a);
        b_index = 4'(b);
        for (int k = 0; k < length; k++) begin
          drive(record[k]);
          if (k >= lead) $fwrite(output_file, "%.6e\n", outp - outn);
        end
      end
      $display("model_tb: code a index %0d done", a);
    end
  endtask

  // Impulse at code a index 0, writing the postcursor's input and output for each code b
  task response_run();
    a_index = 0;
    for (int b = 0; b < CODES; b++) begin
      b_index = 4'(b);
      repeat (samples) drive(0.0);
      drive(1.0);
      $fwrite(output_file, "%.9e %.9e\n", dut.y_pre, dut.y_out);
      for (int k = 1; k < samples; k++) begin
        drive(0.0);
        $fwrite(output_file, "%.9e %.9e\n", dut.y_pre, dut.y_out);
      end
    end
  endtask

  initial begin
    real value;
    int file;
    en = 0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=replay|response");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=FILE");
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);

    // Read the record, one differential value a step
    if (mode == "replay") begin
      if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("lead=%d", lead))
        $fatal(1, "the replay run needs +record=FILE and +lead=STEPS");
      file = $fopen(record_path, "r");
      if (file == 0) $fatal(1, "cannot open %s", record_path);
      while ($fscanf(file, "%f", value) == 1) begin
        if (length == MOST_SAMPLES) $fatal(1, "%s: more than %0d samples", record_path, MOST_SAMPLES);
        record[length] = value;
        length++;
      end
      $fclose(file);
      if (length <= lead) $fatal(1, "%s: %0d samples, not more than the lead of %0d", record_path, length, lead);
      void'($value$plusargs("a_first=%d", a_first));
      void'($value$plusargs("a_last=%d", a_last));
      void'($value$plusargs("b_first=%d", b_first));
      void'($value$plusargs("b_last=%d", b_last));
      if (a_first < 0 || a_last >= CODES || a_first > a_last) $fatal(1, "bad range of code a, %0d to %0d", a_first, a_last);
      if (b_first < 0 || b_last >= CODES || b_first > b_last) $fatal(1, "bad range of code b, %0d to %0d", b_first, b_last);
    end else if (mode == "response") begin
      if (!$value$plusargs("samples=%d", samples) || samples < 2) $fatal(1, "the response run needs +samples=N");
    end else $fatal(1, "unknown mode %s", mode);

    // Wake the lane, then line up with the step grid
    #20000 en = 1;
    wait (ready === 1'b1);
    $display("model_tb: ready at %.3f ns", $realtime / 1000.0);
    #(STEP_PS * $ceil($realtime / STEP_PS) - $realtime);

    if (mode == "replay") replay_run();
    else response_run();
    $fclose(output_file);
    $finish;
  end

endmodule
