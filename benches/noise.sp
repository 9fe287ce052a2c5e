output noise of the whole chain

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

* set the datasheet codes
.include datasheet_codes.inc
.include code_sources.inc

* build the whole chain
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

* Start the operating points from the bias of this corner, because from zero each spent seconds in gmin
* stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include bias_nodesets.inc

.control
* integrate output noise, 10 MHz to 10 GHz
* The figure is an estimate from .noise, because ngspice has no periodic noise. The slicer is held in reset.
noise v(outp, outn) VSP dec 40 10meg 10g
setplot noise2
let out_noise_mvrms = 1000 * onoise_total
echo "out_noise_mvrms = $&out_noise_mvrms"

* check that the bias resistors are noisy
* Below the 1.2 MHz coupling corner the input nodes see both 80 kohm resistors in full.
noise v(xp, xn) VSP lin 2 50k 100k
setplot noise3
let density_nv = 1e9 * onoise_spectrum[0]
let expected_nv = 1e9 * sqrt(2 * 4 * 1.380649e-23 * 300.15 * 80e3)
echo "input node noise at 50 kHz: $&density_nv nV/rtHz, against $&expected_nv from two 80 kohm resistors at 27 C"
.endc
.end
