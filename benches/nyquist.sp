Nyquist gain of the whole chain at the datasheet codes, chip rail and fixed 1.2 V rail

* supplies
Vvss vss 0 0
Vdd33 vdd33 vss {vdd}
Vddl vddl vss {vddl}
Ven en_logic vss {vddl}
Vlow logic_low vss 0

* shift enable, charge and bypass as the chip does
Xen_shift en_logic en_h enb_h vddl vdd33 vss level_shifter
Xcharge_shift logic_low charge_h charge_unused vddl vdd33 vss level_shifter
Xbypass_shift logic_low bypass_h bypass_unused vddl vdd33 vss level_shifter

* regulate the rail
Xref iref en_h enb_h vdd33 vss cgm_ref
Xrail iref vreg en_h enb_h charge_h vdd33 vss rail_regulator

* set the codes
.include datasheet_codes.inc
.include code_sources.inc

* drive both chains through 50 ohm a side
Vsp srcp vss dc 0 ac 0.5
Vsn srcn vss dc 0 ac -0.5
Rinp srcp inp 50
Rinn srcn inn 50
Rinp_fixed srcp inp_fixed 50
Rinn_fixed srcn inn_fixed 50

* build the chain on the chip rail
Xin inp inn xp xn bypass_h vreg vss input_bias
Xpre xp xn yp yn a0 a1 at0 at1 at2 vreg vss precursor
Xpost yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss postcursor
Xdummies a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss code_dummies
Xslicer outp outn vreg vss slicer_load
Xwire_xp xp vss cparasitic c=8f
Xwire_xn xn vss cparasitic c=8f
Xwire_yp yp vss cparasitic c=8f
Xwire_yn yn vss cparasitic c=8f

* build the same chain on a fixed bench rail, the baseline that the regulated rail replaces
Vfixed vfixed vss 1.2
Xin_fixed inp_fixed inn_fixed xp_fixed xn_fixed bypass_h vfixed vss input_bias
Xpre_fixed xp_fixed xn_fixed yp_fixed yn_fixed a0 a1 at0 at1 at2 vfixed vss precursor
Xpost_fixed yp_fixed yn_fixed outp_fixed outn_fixed b0 b1 bt0 bt1 bt2 vfixed vss postcursor
Xdummies_fixed a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vfixed vss code_dummies
Xslicer_fixed outp_fixed outn_fixed vfixed vss slicer_load
Xwire_xp_fixed xp_fixed vss cparasitic c=8f
Xwire_xn_fixed xn_fixed vss cparasitic c=8f
Xwire_yp_fixed yp_fixed vss cparasitic c=8f
Xwire_yn_fixed yn_fixed vss cparasitic c=8f

.include slicer_load.inc
* Start the operating points from the bias of this corner, because from zero each spent seconds in gmin
* stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include bias_nodesets.inc

.save v(outp) v(outn) v(outp_fixed) v(outn_fixed) v(vreg)

.control
op
let rail = v(vreg)
echo "rail_v = $&rail"
ac lin 3 2.4g 2.6g

* read both gains at 2.5 GHz
let chip = v(outp) - v(outn)
let fixed = v(outp_fixed) - v(outn_fixed)
meas ac nyquist_gain_db find vdb(chip) at=2.5g
meas ac fixed_rail_gain_db find vdb(fixed) at=2.5g

* Judge against the tt gains with the arrays extracted, stated once here.
let nyquist_tt_db = -14.61
let fixed_rail_tt_db = -11.96
let nyquist_error_db = nyquist_gain_db - nyquist_tt_db
let fixed_rail_error_db = fixed_rail_gain_db - fixed_rail_tt_db
echo "nyquist_error_db = $&nyquist_error_db"
echo "fixed_rail_error_db = $&fixed_rail_error_db"
.endc
.end
