bias loop gain at both code extremes

* supplies and static controls
vdd33 vdd33 0 {vdd}
vddl_supply vddl 0 {vddl}
ven_logic en_logic 0 {vddl}
vlogic_low logic_low 0 0
* shift enable, charge and bypass as the chip does
xen_shift en_logic en_h enb_h vddl vdd33 0 level_shifter
xcharge_shift logic_low charge_h charge_unused vddl vdd33 0 level_shifter
xbypass_shift logic_low bypass_h bypass_unused vddl vdd33 0 level_shifter

* set code levels and a quiet input
vcode_on code_on 0 {vddl}
vcode_off code_off 0 0
vquiet quiet_source 0 0.6
rquiet quiet_source quiet 25

* load the rail with the whole chain at maximum codes
xref_max iref_max en_h enb_h vdd33 0 cgm_ref
xrail_max iref_max vreg_max en_h enb_h charge_h vdd33 0 rail_regulator
xin_max quiet quiet xp_max xn_max bypass_h vreg_max 0 input_bias
xpre_max xp_max xn_max yp_max yn_max code_on code_on code_on code_on code_on vreg_max 0 precursor
xpost_max yp_max yn_max outp_max outn_max code_on code_on code_on code_on code_on vreg_max 0 postcursor
xdummies_max code_on code_on code_on code_on code_on code_on code_on code_on code_on code_on vreg_max 0 code_dummies
xslicer_max outp_max outn_max vreg_max 0 slicer_load

* repeat at minimum codes
xref_min iref_min en_h enb_h vdd33 0 cgm_ref
xrail_min iref_min vreg_min en_h enb_h charge_h vdd33 0 rail_regulator
xin_min quiet quiet xp_min xn_min bypass_h vreg_min 0 input_bias
xpre_min xp_min xn_min yp_min yn_min code_off code_off code_off code_off code_off vreg_min 0 precursor
xpost_min yp_min yn_min outp_min outn_min code_off code_off code_off code_off code_off vreg_min 0 postcursor
xdummies_min code_off code_off code_off code_off code_off code_off code_off code_off code_off code_off vreg_min 0 code_dummies
xslicer_min outp_min outn_min vreg_min 0 slicer_load

.include slicer_load.inc

* Tian probes across the pass-gate resistor XR2
* A current J across a resistor R equals a series source J*R, so the voltage
* injection needs R. The copy below is the same rppd as XR2 and gives it.
ijmax xrail_max.pg xrail_max.pgate dc 0 ac 0
iimax 0 xrail_max.pg dc 0 ac 0
ijmin xrail_min.pg xrail_min.pgate dc 0 ac 0
iimin 0 xrail_min.pg dc 0 ac 0
vrcal rcal 0 1
xrcal rcal 0 0 rppd w=1u l=4u

* Start every operating point from the bias of this corner, in both copies, because from zero each spent seconds
* in gmin stepping. Node sets seed the solution and are then released, so a stale value only costs time.
.include loop_nodesets.inc

.control
save v(vreg_max) v(vreg_min) v(xrail_max.pg) v(xrail_max.pgate) v(xrail_min.pg) v(xrail_min.pgate) i(vrcal)
save @n.xrail_max.xm11.nsg13_hv_pmos[ids] @n.xrail_min.xm11.nsg13_hv_pmos[ids]
op
let rg = -1/i(vrcal)
let gg = 1/rg
let rail_max_codes = v(vreg_max)
let rail_min_codes = v(vreg_min)

* read the rail load from the pass device, which carries all of it at dc
let load_max_codes_ma = 1e3 * abs(@n.xrail_max.xm11.nsg13_hv_pmos[ids])
let load_min_codes_ma = 1e3 * abs(@n.xrail_min.xm11.nsg13_hv_pmos[ids])
let load_change_pct = 100 * (load_min_codes_ma / load_max_codes_ma - 1)
print load_max_codes_ma load_min_codes_ma load_change_pct

* voltage injection
alter @ijmax[acmag] = gg
alter @ijmin[acmag] = gg
ac dec 40 1e4 1e10
let tv_max = -v(xrail_max.pg)/(v(xrail_max.pg)+1)
let tv_min = -v(xrail_min.pg)/(v(xrail_min.pg)+1)

* current injection
alter @ijmax[acmag] = 0
alter @ijmin[acmag] = 0
alter @iimax[acmag] = 1
alter @iimin[acmag] = 1
ac dec 40 1e4 1e10
let ib_max = (v(xrail_max.pg)-v(xrail_max.pgate))/op1.rg
let ib_min = (v(xrail_min.pg)-v(xrail_min.pgate))/op1.rg
let ti_max = (1-ib_max)/ib_max
let ti_min = (1-ib_min)/ib_min

* combine into the loop gain
let t_max = (ac1.tv_max*ti_max-1)/(ac1.tv_max+ti_max+2)
let t_min = (ac1.tv_min*ti_min-1)/(ac1.tv_min+ti_min+2)
let tdb_max = db(t_max)
let tdb_min = db(t_min)
let tph_max = 180/pi*cph(t_max)
let tph_min = 180/pi*cph(t_min)
meas ac ugf_max when tdb_max=0 fall=1
meas ac ugf_min when tdb_min=0 fall=1
meas ac ph_max find tph_max at=ugf_max
meas ac ph_min find tph_min at=ugf_min
meas ac dc_gain_max find tdb_max at=1e4
meas ac dc_gain_min find tdb_min at=1e4

* report both extremes and the worst
let pm_max_codes_deg = 180+ph_max
let pm_min_codes_deg = 180+ph_min
let ugf_max_codes_mhz = ugf_max/1e6
let ugf_min_codes_mhz = ugf_min/1e6
let rail_max_codes_v = op1.rail_max_codes
let rail_min_codes_v = op1.rail_min_codes
print ugf_max_codes_mhz ugf_min_codes_mhz pm_max_codes_deg pm_min_codes_deg dc_gain_max dc_gain_min
print rail_max_codes_v rail_min_codes_v

* print each extreme under the row's figure name, so that every value is judged
let pm_min_deg = pm_max_codes_deg
let rail_min_v = rail_max_codes_v
let rail_max_v = rail_max_codes_v
print pm_min_deg rail_min_v rail_max_v
let pm_min_deg = pm_min_codes_deg
let rail_min_v = rail_min_codes_v
let rail_max_v = rail_min_codes_v
print pm_min_deg rail_min_v rail_max_v
.endc
.end
