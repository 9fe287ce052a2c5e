input 1-dB compression at 1.25 GHz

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

* drive a sine through 50 ohm per side
VSP srcp 0 sin(0 0.02 1.25g)
VSN srcn 0 sin(0 -0.02 1.25g)
RSP srcp inp 50
RSN srcn inn 50


* hold mid codes, a = 4 and b = 8
VA0 a0 0 0
VA1 a1 0 0
VAT0 at0 0 {vddl}
VAT1 at1 0 {vddl}
VAT2 at2 0 0
VB0 b0 0 0
VB1 b1 0 0
VBT0 bt0 0 0
VBT1 bt1 0 {vddl}
VBT2 bt2 0 0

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

.save v(inp) v(inn) v(outp) v(outn)

.control
set first_gain = 0
set p1db = 0
set last_in = 0
set last_gain = 0

* Step the source amplitude and take the fundamental over the last 4 cycles. The 5 ps grid is for the Fourier
* sums, and the 10 ps largest step keeps the gains within 0.01 dB of a 5 ps one at half the time.
foreach amplitude 0.02 0.1 0.2 0.3
  alter VSP sin = [ 0 $amplitude 1.25g ]
  alter VSN sin = [ 0 -$amplitude 1.25g ]
  tran 5p 7n 3.8n 10p
  linearize v(inp) v(inn) v(outp) v(outn)
  let phase = 2 * pi * 1.25e9 * time
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let in_pp = 4 * sqrt(mean(vin * cos(phase)) ^ 2 + mean(vin * sin(phase)) ^ 2)
  let out_pp = 4 * sqrt(mean(vout * cos(phase)) ^ 2 + mean(vout * sin(phase)) ^ 2)
  let gain_db = db(out_pp / in_pp)
  let in_mv = 1000 * in_pp
  echo "input $&in_mv mVppd, gain $&gain_db dB"
  if $first_gain eq 0
    set first_gain = "$&gain_db"
  end
  let drop = $first_gain - gain_db
  if $p1db eq 0
    if drop ge 1
      let crossing = $last_in + (in_mv - $last_in) * (1 - ($first_gain - $last_gain)) / (drop - ($first_gain - $last_gain))
      set p1db = "$&crossing"
    end
  end
  set last_in = "$&in_mv"
  set last_gain = "$&gain_db"
end

* report the crossing, or the largest input tried
if $p1db eq 0
  echo "no 1 dB drop up to the largest input, printed as the bound"
  set p1db = $last_in
end
echo "p1db_in_mvppd = $p1db"
.endc
.end
