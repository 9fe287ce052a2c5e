Output offset at the datasheet codes with the inputs at rest

* supplies
Vvss vss 0 0
Vdd33 vdd33 vss {vdd}
Vddl vddl vss {vddl}
Ven en_logic vss {vddl}
Vlow logic_low vss 0

* shift enable, charge and bypass as the chip does
Xen_shift en_logic en_h enb_h vddl vdd33 vss level_shifter
Xcharge_shift logic_low charge_h chargeb_h vddl vdd33 vss level_shifter
Xbypass_shift logic_low bypass_h bypassb_h vddl vdd33 vss level_shifter

* set the codes
.include datasheet_codes.inc
.include code_sources.inc

* hold the inputs at rest through 50 ohm a side
Vchp chp vss 0.6
Vchn chn vss 0.6
Rinp chp inp 50
Rinn chn inn 50

* Build the chip with the top cell's instance and net names, because the node sets are taken from a record of
* the top cell.
xref iref en_h enb_h vdd33 vss cgm_ref
xrail iref vreg en_h enb_h charge_h vdd33 vss rail_regulator
xinput inp inn xp xn bypass_h vreg vss input_bias
xpre xp xn yp yn a0 a1 at0 at1 at2 vreg vss precursor
xpost yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss postcursor
xdummies a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss code_dummies
xslicer outp outn vreg vss slicer_load

.include slicer_load.inc

* start from the settled chip, written by make offset-nodesets
* ngspice ignores, with a warning, a node set on a net that an extracted array names otherwise.
.include offset_nodesets.inc
* Replace the tt values of the bias nodes with those of this corner, because from tt's the slow_cold samples
* fell back to gmin stepping.
.include bias_nodesets.inc
.save v(vreg) v(outp) v(outn)

.control
* Switch off ngspice's fallback to a transient operating point, so that a sample whose operating point fails
* ends in an error and prints no figure. The fallback's end state need not be a dc solution.
optran 1 1 1 0 0 0
op

* Report the sample only if the chip runs and its outputs sit near mid-rail, because outputs stuck at a rail
* would give a small offset from a broken chain. A failed operating point leaves rail undefined, so the test is false.
let rail = v(vreg)
let out_cm = (v(outp) + v(outn)) / 2
let offset = 1000 * (v(outp) - v(outn))
let low_edge = 0.25 * rail
let high_edge = 0.75 * rail
let centred = (out_cm gt low_edge) and (out_cm lt high_edge) and (rail gt 0.5)
if centred
  echo "rail_v = $&rail"
  echo "out_cm_v = $&out_cm"
  echo "output_offset_mv = $&offset"
else
  echo "Error: no running chip with centred outputs at this sample, so no offset is printed"
end
.endc
.end
