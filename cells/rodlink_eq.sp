* rodlink equalizer top
.subckt rodlink_eq inp inn outp outn a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 en clk ready vreg vdd33 vddl vss

* sequence the wake and shift the controls
xcontrol clk en ready en_h enb_h charge_h chargeb_h bypass_h bypassb_h vddl vdd33 vss wake_control

* bias and regulate the rail
xref iref en_h enb_h vdd33 vss cgm_ref
xrail iref vreg en_h enb_h charge_h vdd33 vss rail_regulator

* equalize
xinput inp inn xp xn bypass_h vreg vss input_bias
xpre xp xn yp yn a0 a1 at0 at1 at2 vreg vss precursor
xpost yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss postcursor

* hold the rail load over the codes
xdummies a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss code_dummies

* add estimated wire loads between blocks
xwire_iref iref vss cparasitic c=20f
xwire_vreg vreg vss cparasitic c=150f
xwire_xp xp vss cparasitic c=8f
xwire_xn xn vss cparasitic c=8f
xwire_yp yp vss cparasitic c=8f
xwire_yn yn vss cparasitic c=8f
xwire_charge charge_h vss cparasitic c=15f
xwire_bypass bypass_h vss cparasitic c=15f
xwire_en en_h vss cparasitic c=20f
xwire_enb enb_h vss cparasitic c=20f
.ends
