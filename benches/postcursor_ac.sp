postcursor stage ac response over code b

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

* hold code a at its datasheet value, step code b below
.include datasheet_codes.inc
VA0 a0 0 {vddl * (a_index - 2 * floor(a_index / 2))}
VA1 a1 0 {vddl * (floor(a_index / 2) - 2 * floor(a_index / 4))}
VAT0 at0 0 {vddl * (floor(a_index / 4) > 0.5 ? 1 : 0)}
VAT1 at1 0 {vddl * (floor(a_index / 4) > 1.5 ? 1 : 0)}
VAT2 at2 0 {vddl * (floor(a_index / 4) > 2.5 ? 1 : 0)}
VB0 b0 0 0
VB1 b1 0 0
VBT0 bt0 0 0
VBT1 bt1 0 0
VBT2 bt2 0 0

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

* inject into outp for the output pole, off during the code sweep
IOUT 0 outp dc 0 ac 0

.include slicer_load.inc
* take the blocks around the stage from their schematics where the configuration does not supply them
.include ../cells/gm_unit.sp
.include ../cells/level_shifter.sp
.include ../cells/cgm_ref.sp
.include ../cells/rail_regulator.sp
.include ../cells/input_bias.sp
.include ../cells/code_dummies.sp
.include ../cells/precursor.sp


* Start every operating point from the bias of this corner, because from zero each of the 18 spent about 3 s in
* gmin stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include bias_nodesets.inc

.save v(yp) v(yn) v(outp) v(outn) v(at0)

.control
set wr_singlescale
set wr_vecnames
set suffix = ".dat"
op

* report the slicer input devices at their operating point
let nmos_overdrive = @n.xload.xmn1.nsg13_lv_nmos[vgt]
let pmos_overdrive = @n.xload.xmp1.nsg13_lv_pmos[vgt]
let nmos_cgg_ff = 1e15 * @n.xload.xmn1.nsg13_lv_nmos[cgg]
let pmos_cgg_ff = 1e15 * @n.xload.xmp1.nsg13_lv_pmos[cgg]
let out_cm = v(outp)
echo "out_cm_v = $&out_cm"
echo "slicer_nmos_overdrive_v = $&nmos_overdrive"
echo "slicer_pmos_overdrive_v = $&pmos_overdrive"
echo "slicer_nmos_cgg_ff = $&nmos_cgg_ff"
echo "slicer_pmos_cgg_ff = $&pmos_cgg_ff"
let logic = v(at0)
set vlogic = "$&logic"

* step code b and write each response
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $k
  let level0 = $vlogic * (code - 2 * floor(code / 2))
  let level1 = $vlogic * (floor(code / 2) - 2 * floor(code / 4))
  let therm0 = $vlogic * (code gt 3.5)
  let therm1 = $vlogic * (code gt 7.5)
  let therm2 = $vlogic * (code gt 11.5)
  alter VB0 dc = level0
  alter VB1 dc = level1
  alter VBT0 dc = therm0
  alter VBT1 dc = therm1
  alter VBT2 dc = therm2
  ac dec 40 10meg 20g
  let h = (v(outp) - v(outn)) / (v(yp) - v(yn))
  wrdata postcursor_ac_$k$suffix h
  let magnitude = mag(h)
  let top = vecmax(magnitude)
  let peaking = db(top / magnitude[0])
  let f_peak_ghz = vecmax(real(frequency) * (magnitude ge top)) / 1e9
  echo "code b = $k: peaking $&peaking dB at $&f_peak_ghz GHz"
end

* find the outp pole from its admittance at 2.5 GHz, at code b = 15
alter VSP ac = 0
alter VSN ac = 0
alter IOUT ac = 1
ac lin 1 2.5g 2.5g
let admittance = 1 / v(outp)
let output_pole = real(frequency) * real(admittance) / imag(admittance) / 1e9
echo "output_pole_ghz = $&output_pole"
.endc
.end
