// Equalizer lane model
`timescale 1ps/1fs

// One stage at its selected code:
//   H(s) = (n0 + n1 s + n2 s^2) / ((1 + s/wd) (1 + s/wp))
// with wd the dominant pole and wp the parasitic pole, stepped by the bilinear map
//   s = k (1 - 1/z) / (1 + 1/z), k = 2 / T
module rodlink_eq_stage #(
    parameter int  CODES = 16,
    parameter real STEP_S = 6.25e-12
) (
    input logic [3:0] code
);

  localparam real PI = 3.141592653589793;
  localparam real K = 2.0 / STEP_S;

  real n0[CODES];
  real n1[CODES];
  real n2[CODES];
  real dominant_hz[CODES];
  real parasitic_hz[CODES];
  bit  loaded[CODES];

  // difference-equation coefficients for each code
  real tap0[CODES];
  real tap1[CODES];
  real tap2[CODES];
  real kd[CODES];
  real kp[CODES];

  // coefficients of the selected code
  real t0 = 0.0, t1 = 0.0, t2 = 0.0, dominant = 1.0, parasitic = 1.0;

  real x1 = 0.0, x2 = 0.0, u1 = 0.0, y1 = 0.0;

  function automatic bit complete();
    for (int c = 0; c < CODES; c++) if (!loaded[c]) return 0;
    return 1;
  endfunction

  task select_code();
    t0 = tap0[code];
    t1 = tap1[code];
    t2 = tap2[code];
    dominant = kd[code];
    parasitic = kp[code];
  endtask

  // Map a code's H(s) to its difference equations
  task set_code(input int c, input real zero_order, input real first_order, input real second_order,
                input real dominant_pole_hz, input real parasitic_pole_hz);
    if (c < 0 || c >= CODES || dominant_pole_hz <= 0.0 || parasitic_pole_hz <= 0.0)
      $fatal(1, "%m: bad parameters for code %0d", c);
    n0[c] = zero_order;
    n1[c] = first_order;
    n2[c] = second_order;
    dominant_hz[c] = dominant_pole_hz;
    parasitic_hz[c] = parasitic_pole_hz;
    loaded[c] = 1;

    // numerator times (1 + 1/z)^2
    tap0[c] = n0[c] + n1[c] * K + n2[c] * K * K;
    tap1[c] = 2.0 * n0[c] - 2.0 * n2[c] * K * K;
    tap2[c] = n0[c] - n1[c] * K + n2[c] * K * K;

    // each pole times (1 + 1/z): (1 + kd) + (1 - kd) / z
    kd[c] = K / (2.0 * PI * dominant_hz[c]);
    kp[c] = K / (2.0 * PI * parasitic_hz[c]);
    select_code();
  endtask

  always @(code) if (loaded[code]) select_code();

  task clear();
    x1 = 0.0;
    x2 = 0.0;
    u1 = 0.0;
    y1 = 0.0;
  endtask

  function real step(input real x);
    real u, y;
    u = (t0 * x + t1 * x1 + t2 * x2 - (1.0 - dominant) * u1) / (1.0 + dominant);
    y = (u - (1.0 - parasitic) * y1) / (1.0 + parasitic);
    x2 = x1;
    x1 = x;
    u1 = u;
    y1 = y;
    return y;
  endfunction

endmodule


// Lane: input network, precursor, postcursor, wake-up time and sequencer.
// Parameters are read at time zero from the file given by +rodlink_parameters=FILE.
module rodlink_eq_model (
    input  real  inp,
    input  real  inn,
    input  logic a0,
    input  logic a1,
    input  logic at0,
    input  logic at1,
    input  logic at2,
    input  logic b0,
    input  logic b1,
    input  logic bt0,
    input  logic bt1,
    input  logic bt2,
    input  logic en,
    input  logic clk,
    output real  outp,
    output real  outn,
    output logic ready
);

  localparam real STEP_PS = 6.25;

  logic [3:0] a_index;
  logic [3:0] b_index;
  real wake_ns = -1.0;
  real out_cm = -1.0;
  realtime enabled_at = 0;
  logic awake = 0;
  logic tick = 0;
  logic sequencer_ready;
  real x_in = 0.0;
  real y_pre = 0.0;
  real y_out = 0.0;

  // Decode the code pins: a in half units, b in units, MSBs thermometer
  always_comb begin
    a_index = 4'(int'(a0) + 2 * int'(a1) + 4 * (int'(at0) + int'(at1) + int'(at2)));
    b_index = 4'(int'(b0) + 2 * int'(b1) + 4 * (int'(bt0) + int'(bt1) + int'(bt2)));
  end

  rodlink_eq_stage #(.CODES(1)) input_network (.code(4'd0));
  rodlink_eq_stage precursor (.code(a_index));
  rodlink_eq_stage postcursor (.code(b_index));

  wake_sequencer sequencer (
      .clk(clk),
      .en(en),
      .charge(),
      .bypass(),
      .ready(sequencer_ready)
  );

  // Read the parameters
  initial begin : load
    string path, word;
    int file, code, fields;
    real first, second, third, fourth, fifth;
    if (!$value$plusargs("rodlink_parameters=%s", path)) $fatal(1, "no +rodlink_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%s", word) == 1) begin
      if (word == "wake_ns") begin
        if ($fscanf(file, "%f", wake_ns) != 1) $fatal(1, "%s: no value for wake_ns", path);
      end else if (word == "out_cm_v") begin
        if ($fscanf(file, "%f", out_cm) != 1) $fatal(1, "%s: no value for out_cm_v", path);
      end else begin
        fields = $fscanf(file, "%d %f %f %f %f %f", code, first, second, third, fourth, fifth);
        if (fields != 6) $fatal(1, "%s: short line for %s", path, word);
        if (word == "input") input_network.set_code(code, first, second, third, fourth, fifth);
        else if (word == "precursor") precursor.set_code(code, first, second, third, fourth, fifth);
        else if (word == "postcursor") postcursor.set_code(code, first, second, third, fourth, fifth);
        else $fatal(1, "%s: unknown word %s", path, word);
      end
    end
    $fclose(file);
    if (wake_ns <= 0.0 || out_cm <= 0.0) $fatal(1, "%s: no wake_ns or out_cm_v", path);
    if (!input_network.complete() || !precursor.complete() || !postcursor.complete())
      $fatal(1, "%s: a stage is missing a code", path);
  end

  // Step the lane every 6.25 ps, half a step away from the bench's edges
  always #(STEP_PS / 2) tick = !tick;

  always @(posedge en) enabled_at = $realtime;

  // Hold the output at zero until the wake-up time has passed since en rose
  always @(posedge tick) begin
    awake = en && ($realtime - enabled_at >= wake_ns * 1000.0);
    if (!awake) begin
      input_network.clear();
      precursor.clear();
      postcursor.clear();
      y_pre = 0.0;
      y_out = 0.0;
      outp = 0.0;
      outn = 0.0;
    end else begin
      x_in = input_network.step(inp - inn);
      y_pre = precursor.step(x_in);
      y_out = postcursor.step(y_pre);
      outp = out_cm + y_out / 2.0;
      outn = out_cm - y_out / 2.0;
    end
  end

  assign ready = sequencer_ready && awake;

endmodule
