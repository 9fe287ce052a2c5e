// Lane under test for the sequencer benches, every code at zero
  rodlink_eq_model dut (
      .inp(0.0),
      .inn(0.0),
      .a0(1'b0),
      .a1(1'b0),
      .at0(1'b0),
      .at1(1'b0),
      .at2(1'b0),
      .b0(1'b0),
      .b1(1'b0),
      .bt0(1'b0),
      .bt1(1'b0),
      .bt2(1'b0),
      .en(en),
      .clk(clk),
      .outp(outp),
      .outn(outn),
      .ready(ready)
  );
