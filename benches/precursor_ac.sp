precursor stage ac response over code a

* supplies, rail and ground
VDD33 vdd33 0 {vdd}
* rail from the chip's own reference and regulator, enabled
VDDL vddl 0 {vddl}
VENL en_logic 0 {vddl}
VLOW logic_low 0 0
* shift enable, charge and bypass as the chip does
XENSHIFT en_logic en_h enb_h vddl vdd33 vss level_shifter
XCHARGESHIFT logic_low charge_h charge_unused vddl vdd33 vss level_shifter
XBYPASSSHIFT logic_low bypass_h bypass_unused vddl vdd33 vss level_shifter
XREF iref en_h enb_h vdd33 vss cgm_ref
XRAIL iref vreg en_h enb_h charge_h vdd33 vss rail_regulator
VSS vss 0 0

* drive 50 ohm per side
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac -0.5
RSP srcp inp 50
RSN srcn inn 50

* step code a below, hold code b at its datasheet value
.include datasheet_codes.inc
VA0 a0 0 0
VA1 a1 0 0
VAT0 at0 0 0
VAT1 at1 0 0
VAT2 at2 0 0
VB0 b0 0 {vddl * (b_index - 2 * floor(b_index / 2))}
VB1 b1 0 {vddl * (floor(b_index / 2) - 2 * floor(b_index / 4))}
VBT0 bt0 0 {vddl * (floor(b_index / 4) > 0.5 ? 1 : 0)}
VBT1 bt1 0 {vddl * (floor(b_index / 4) > 1.5 ? 1 : 0)}
VBT2 bt2 0 {vddl * (floor(b_index / 4) > 2.5 ? 1 : 0)}

* build the chain
XIN inp inn xp xn bypass_h vreg vss input_bias
XPRE xp xn yp yn a0 a1 at0 at1 at2 vreg vss precursor
XPOST yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss postcursor
XDUMMIES a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss code_dummies
XLOAD outp outn vreg vss slicer_load

* add wire loads between blocks, as in the top cell
XWXP xp vss cparasitic c=8f
XWXN xn vss cparasitic c=8f
XWYP yp vss cparasitic c=8f
XWYN yn vss cparasitic c=8f

.include slicer_load.inc
* take the blocks around the stage from their schematics where the configuration does not supply them
.include ../cells/gm_unit.sp
.include ../cells/level_shifter.sp
.include ../cells/cgm_ref.sp
.include ../cells/rail_regulator.sp
.include ../cells/input_bias.sp
.include ../cells/code_dummies.sp
.include ../cells/postcursor.sp


* Start every operating point from the bias of this corner, because from zero each of the 18 spent about 3 s in
* gmin stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include bias_nodesets.inc

.save v(xp) v(xn) v(yp) v(yn) v(vddl)

.control
set wr_singlescale
set wr_vecnames
op
let logic = v(vddl)
set vlogic = "$&logic"
set h25_low = 1000
set h25_high = -1000
set suffix = ".dat"

* step code a and write each response
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let level0 = $vlogic * (code - 2 * floor(code / 2))
  let level1 = $vlogic * (floor(code / 2) - 2 * floor(code / 4))
  let therm0 = $vlogic * (code gt 3.5)
  let therm1 = $vlogic * (code gt 7.5)
  let therm2 = $vlogic * (code gt 11.5)
  alter VA0 dc = level0
  alter VA1 dc = level1
  alter VAT0 dc = therm0
  alter VAT1 dc = therm1
  alter VAT2 dc = therm2
  ac dec 40 10meg 20g
  let h = (v(yp) - v(yn)) / (v(xp) - v(xn))
  wrdata precursor_ac_$k$suffix h
  meas ac h25_db find vdb(h) at=2.5g
  meas ac dc_db find vdb(h) at=10meg
  let code_a = $k / 2
  echo "code a = $&code_a: |H(10 MHz)| $&dc_db dB, |H(2.5 GHz)| $&h25_db dB"
  if h25_db lt $h25_low
    set h25_low = "$&h25_db"
  end
  if h25_db gt $h25_high
    set h25_high = "$&h25_db"
  end
end

* write the input network's response, from the source to the stage input
let hin = v(xp) - v(xn)
wrdata input_ac$suffix hin

* report the range check
let spread = $h25_high - $h25_low
echo "h25_spread_check_db = $&spread"
.endc
.end
