Bias operating point of the chip at one corner, for the node sets of the benches

* supplies and static controls
vdd33 vdd33 0 {vdd}
vddl_supply vddl 0 {vddl}
ven_logic en_logic 0 {vddl}
vlogic_low logic_low 0 0
xen_shift en_logic en_h enb_h vddl vdd33 0 level_shifter
xcharge_shift logic_low charge_h charge_unused vddl vdd33 0 level_shifter
xbypass_shift logic_low bypass_h bypass_unused vddl vdd33 0 level_shifter

* bias and regulate the rail
xref iref en_h enb_h vdd33 0 cgm_ref
xrail iref vreg en_h enb_h charge_h vdd33 0 rail_regulator

* load the rail with the chain at maximum codes, which the code dummies hold at every code
vcode_on code_on 0 {vddl}
vquiet quiet_source 0 0.6
rquiet quiet_source quiet 25
xin quiet quiet xp xn bypass_h vreg 0 input_bias
xpre xp xn yp yn code_on code_on code_on code_on code_on vreg 0 precursor
xpost yp yn outp outn code_on code_on code_on code_on code_on vreg 0 postcursor
xdummies code_on code_on code_on code_on code_on code_on code_on code_on code_on code_on vreg 0 code_dummies
xslicer outp outn vreg 0 slicer_load
.include slicer_load.inc

.control
op
let rail_v = v(vreg)
print rail_v
set filetype=ascii
write bias_record.raw
.endc
.end
