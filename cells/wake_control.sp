* Wake control logic
.subckt wake_control clk en ready en_h enb_h charge_h chargeb_h bypass_h bypassb_h vddl vdd33 vss

* input buffers
Xclk_buffer clk_buffered clk vddl vss sg13g2_buf_2
Xen_buffer en_buffered en vddl vss sg13g2_buf_2
XCW1 clk_buffered vss cparasitic c=5f
XCW2 en_buffered vss cparasitic c=5f

* shift en straight away so that the reference starts before the first clock edge
Xen_shifter en_buffered en_h enb_h vddl vdd33 vss level_shifter

* sequencer, co-simulated in Icarus
Aclk_bridge [clk_buffered en_buffered] [clk_digital en_digital] wake_adc
Asequencer [clk_digital en_digital] [charge_digital bypass_digital ready_digital] wake_sequencer_vvp
Aout_bridge [charge_digital bypass_digital ready_digital] [charge_logic bypass_logic ready_logic] wake_dac

* Set every bridge and co-simulation delay, because XSPICE defaults to 1 ns.
* The .vvp is built by iverilog beforehand, and $ROOT becomes the project root when a deck is read.
.model wake_adc adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
.model wake_dac dac_bridge out_low=0 out_high={vddl} t_rise=20p t_fall=20p
.model wake_sequencer_vvp d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]

* output buffers
Xcharge_buffer charge_buffered charge_logic vddl vss sg13g2_buf_2
Xbypass_buffer bypass_buffered bypass_logic vddl vss sg13g2_buf_2
Xready_buffer ready ready_logic vddl vss sg13g2_buf_2
XCW3 charge_buffered vss cparasitic c=5f
XCW4 bypass_buffered vss cparasitic c=5f

* charge and bypass to the 3.3 V domain
Xcharge_shifter charge_buffered charge_h chargeb_h vddl vdd33 vss level_shifter
Xbypass_shifter bypass_buffered bypass_h bypassb_h vddl vdd33 vss level_shifter
.ends
