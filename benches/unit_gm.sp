unit gm under the regulated rail

* supplies and static controls
vdd33 vdd33 0 {vdd}
vddl_supply vddl 0 {vddl}
ven_logic en_logic 0 {vddl}
vlogic_low logic_low 0 0
* shift enable, charge and bypass as the chip does
xen_shift en_logic en_h enb_h vddl vdd33 0 level_shifter
xcharge_shift logic_low charge_h charge_unused vddl vdd33 0 level_shifter
xbypass_shift logic_low bypass_h bypass_unused vddl vdd33 0 level_shifter

* load the chip's rail with the chain at maximum codes
xref iref en_h enb_h vdd33 0 cgm_ref
xrail iref vreg en_h enb_h charge_h vdd33 0 rail_regulator
vcode_on code_on 0 {vddl}
vquiet quiet_source 0 0.6
rquiet quiet_source quiet 25
xin quiet quiet xp xn bypass_h vreg 0 input_bias
xpre xp xn yp yn code_on code_on code_on code_on code_on vreg 0 precursor
xpost yp yn outp outn code_on code_on code_on code_on code_on vreg 0 postcursor
xdummies code_on code_on code_on code_on code_on code_on code_on code_on code_on code_on vreg 0 code_dummies
xslicer outp outn vreg 0 slicer_load
.include slicer_load.inc

* The measured units are schematic gm_unit instances, not units of the drawn arrays. They sit on the chip's rail
* and are biased at the trip point as an array unit is. The arrays are extracted with capacitance only, so an
* extracted unit has the same dc gm, and the 1 kHz figure below stands for it.

* full-width group: trip-point bias of eight diode units as at a stage input, sixteen units, ammeter to the same trip voltage
vsense_full vreg vreg_full 0
xbias_full1 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full2 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full3 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full4 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full5 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full6 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full7 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
xbias_full8 trip_full trip_full vreg_full 0 vreg_full 0 gm_unit
cshort_full trip_full 0 1
vin_full in_full trip_full dc 0 ac 1
xfull1 in_full out_full vreg 0 vreg 0 gm_unit
xfull2 in_full out_full vreg 0 vreg 0 gm_unit
xfull3 in_full out_full vreg 0 vreg 0 gm_unit
xfull4 in_full out_full vreg 0 vreg 0 gm_unit
xfull5 in_full out_full vreg 0 vreg 0 gm_unit
xfull6 in_full out_full vreg 0 vreg 0 gm_unit
xfull7 in_full out_full vreg 0 vreg 0 gm_unit
xfull8 in_full out_full vreg 0 vreg 0 gm_unit
xfull9 in_full out_full vreg 0 vreg 0 gm_unit
xfull10 in_full out_full vreg 0 vreg 0 gm_unit
xfull11 in_full out_full vreg 0 vreg 0 gm_unit
xfull12 in_full out_full vreg 0 vreg 0 gm_unit
xfull13 in_full out_full vreg 0 vreg 0 gm_unit
xfull14 in_full out_full vreg 0 vreg 0 gm_unit
xfull15 in_full out_full vreg 0 vreg 0 gm_unit
xfull16 in_full out_full vreg 0 vreg 0 gm_unit
vam_full out_full trip_full 0

* half-width group
vsense_half vreg vreg_half 0
xbias_half1 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half2 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half3 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half4 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half5 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half6 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half7 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
xbias_half8 trip_half trip_half vreg_half 0 vreg_half 0 gm_unit
cshort_half trip_half 0 1
vin_half in_half trip_half dc 0 ac 1
xhalf1 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf2 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf3 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf4 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf5 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf6 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf7 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf8 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf9 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf10 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf11 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf12 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf13 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf14 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf15 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
xhalf16 in_half out_half vreg 0 vreg 0 gm_unit wscale=0.5
vam_half out_half trip_half 0

* Start both analyses from the bias of this corner, because from zero each spent about 4 s in gmin stepping.
* Node sets seed the solution and are then released, so a stale value only costs time.
.include bias_nodesets.inc

.control
op

* operating point of one unit of each kind
let vreg_v = v(vreg)
let unit_current_ua = i(vsense_full)*1e6/8
let half_unit_current_ua = i(vsense_half)*1e6/16
let full_nmos_vov_mv = (v(in_full)-v(xfull1.sn)-@n.xfull1.xm2.nsg13_lv_nmos[vth])*1e3
let full_pmos_vov_mv = (v(xfull1.sp)-v(in_full)-@n.xfull1.xm1.nsg13_lv_pmos[vth])*1e3
let full_nmos_gm_id = @n.xfull1.xm2.nsg13_lv_nmos[gm]/@n.xfull1.xm2.nsg13_lv_nmos[ids]
let full_pmos_gm_id = @n.xfull1.xm1.nsg13_lv_pmos[gm]/abs(@n.xfull1.xm1.nsg13_lv_pmos[ids])
let half_nmos_vov_mv = (v(in_half)-v(xhalf1.sn)-@n.xhalf1.xm2.nsg13_lv_nmos[vth])*1e3
let half_pmos_vov_mv = (v(xhalf1.sp)-v(in_half)-@n.xhalf1.xm1.nsg13_lv_pmos[vth])*1e3
let half_nmos_gm_id = @n.xhalf1.xm2.nsg13_lv_nmos[gm]/@n.xhalf1.xm2.nsg13_lv_nmos[ids]
let half_pmos_gm_id = @n.xhalf1.xm1.nsg13_lv_pmos[gm]/abs(@n.xhalf1.xm1.nsg13_lv_pmos[ids])
print vreg_v unit_current_ua half_unit_current_ua
print full_nmos_vov_mv full_pmos_vov_mv full_nmos_gm_id full_pmos_gm_id
print half_nmos_vov_mv half_pmos_vov_mv half_nmos_gm_id half_pmos_gm_id

* small-signal gm into the ac short
ac lin 1 1k 1k
let gm_full_us = -real(i(vam_full))/16*1e6
let gm_half_us = -real(i(vam_half))/16*1e6
print gm_full_us gm_half_us

* error against the nominal unit gm, the tt schematic value of a full-width unit
let gm_nominal_us = 149.9
let gm_error_pct = 100*(gm_full_us/gm_nominal_us-1)
print gm_error_pct
let gm_error_pct = 100*(gm_half_us/(gm_nominal_us/2)-1)
print gm_error_pct
.endc
.end
