Isolated bit through the reference channel for the lane model, chip rail and datasheet codes

* apply the supplies
Vvss vss 0 0
Vdd33 vdd33 vss {vdd}
Vddl vddl vss {vddl}
Ven en_logic vss {vddl}
Vlow logic_low vss 0

* hold enable high, charge and bypass low, as after the wake
Xen_shift en_logic en_h enb_h vddl vdd33 vss level_shifter
Xcharge_shift logic_low charge_h chargeb_h vddl vdd33 vss level_shifter
Xbypass_shift logic_low bypass_h bypassb_h vddl vdd33 vss level_shifter

* regulate the rail
Xref iref en_h enb_h vdd33 vss cgm_ref
Xrail iref vreg en_h enb_h charge_h vdd33 vss rail_regulator

* set the datasheet codes
.include ../benches/datasheet_codes.inc
.include ../benches/code_sources.inc

* drive the channel output through 50 ohm a side
* The model bench writes the sources chp and chn and the parameter pulse_on into its copy of this deck.
Rinp chp inp 50
Rinn chn inn 50

* build the chain as in the top cell
Xinput inp inn xp xn bypass_h vreg vss input_bias
Xpre xp xn yp yn a0 a1 at0 at1 at2 vreg vss precursor
Xpost yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss postcursor
Xdummies a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss code_dummies
Xslicer outp outn vreg vss slicer_load

* add the top cell's wire loads
Xwire_iref iref vss cparasitic c=20f
Xwire_vreg vreg vss cparasitic c=150f
Xwire_xp xp vss cparasitic c=8f
Xwire_xn xn vss cparasitic c=8f
Xwire_yp yp vss cparasitic c=8f
Xwire_yn yn vss cparasitic c=8f
Xwire_charge charge_h vss cparasitic c=15f
Xwire_bypass bypass_h vss cparasitic c=15f
Xwire_en en_h vss cparasitic c=20f
Xwire_enb enb_h vss cparasitic c=20f

.include ../benches/slicer_load.inc
* Start the operating points from the bias of this corner, because from zero each spent seconds in gmin
* stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include ../benches/bias_nodesets.inc

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames

* record the bit
tran 5p 6.5n
let out = v(outp) - v(outn)
wrdata pulse_bit.dat out

* record the background alone
* Its input is constant, so a 100 ps step limit is enough and saves most of the run.
alterparam pulse_on = 0
reset
tran 5p 6.5n 0 100p
let out = v(outp) - v(outn)
wrdata pulse_background.dat out
.endc
.end
