* whole equalizer with its slicer load, clock and supplies

* apply the supplies
Vvss vss 0 0
Vdd33 vdd33 vss {vdd}
Vddl vddl vss {vddl}

* drive clock and enable through 50 ohm
Vclk clk_source vss PULSE(0 {vddl} 2n 50p 50p 4.95n 10n)
Rclk clk_source clk 50
Ren en_source en 50

* drive the code pins through 50 ohm
Ra0 a0_source a0 50
Ra1 a1_source a1 50
Rat0 at0_source at0 50
Rat1 at1_source at1 50
Rat2 at2_source at2 50
Rb0 b0_source b0 50
Rb1 b1_source b1 50
Rbt0 bt0_source bt0 50
Rbt1 bt1_source bt1 50
Rbt2 bt2_source bt2 50

* drive the channel output through 50 ohm per side
Rinp chp inp 50
Rinn chn inn 50

* place the equalizer and the slicer input
xdut inp inn outp outn a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 en clk ready vreg vdd33 vddl vss rodlink_eq
xslicer outp outn vreg vss slicer_load

.include slicer_load.inc
.include ../cells/rodlink_eq.sp
.include ../cells/wake_control.sp
