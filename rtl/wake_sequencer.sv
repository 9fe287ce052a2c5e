// Wake sequencer
`timescale 1ns/1ps

module wake_sequencer (
    input  logic clk,
    input  logic en,
    output logic charge,
    output logic bypass,
    output logic ready
);

  // The bypass opens at cycle 14, once the rail has settled within 0.21 mV (0.02%) at slow_cold, minimum codes
  // from rest: the input nodes trail the bias inverter, which follows the rail, and keep that error through the
  // coupling R C when the bypass opens.
  localparam int CHARGE_END = 4;
  localparam int BYPASS_END = 14;
  localparam int READY_START = 16;

  logic [1:0] sync;
  logic [4:0] cycle;
  logic [4:0] cycle_next;

  // Count cycles from the synchronizer output, holding at the ready count
  assign cycle_next = !sync[1] ? 5'd0
                    : (cycle == READY_START[4:0]) ? cycle : cycle + 5'd1;

  // Synchronize en. Only sync[0] sees the release of the clear, because its
  // input is the constant 1; every other flop holds 0 until sync[0] is high.
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) cycle <= 5'd0;
    else cycle <= cycle_next;
  end

  // Register the phase outputs so that they change only on clock edges
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      charge <= 1'b0;
      bypass <= 1'b0;
      ready  <= 1'b0;
    end else begin
      charge <= sync[0] && (cycle_next < CHARGE_END[4:0]);
      bypass <= sync[0] && (cycle_next < BYPASS_END[4:0]);
      ready  <= sync[0] && (cycle_next >= READY_START[4:0]);
    end
  end

endmodule
