bias loop gain at both code extremes

* supplies and static controls
vdd33 vdd33 0 {vdd}
ven en_h 0 {vdd}
venb enb_h 0 0
vcharge charge_h 0 0

* load model, ten self-biased units a bank
.subckt load_bank vreg vss
xu1 n1 n1 vreg vss vreg vss gm_unit
xu2 n2 n2 vreg vss vreg vss gm_unit
xu3 n3 n3 vreg vss vreg vss gm_unit
xu4 n4 n4 vreg vss vreg vss gm_unit
xu5 n5 n5 vreg vss vreg vss gm_unit
xu6 n6 n6 vreg vss vreg vss gm_unit
xu7 n7 n7 vreg vss vreg vss gm_unit
xu8 n8 n8 vreg vss vreg vss gm_unit
xu9 n9 n9 vreg vss vreg vss gm_unit
xu10 n10 n10 vreg vss vreg vss gm_unit
.ends

* maximum codes, about 200 units
xref_max iref_max en_h enb_h vdd33 0 cgm_ref
xreg_max iref_max vreg_max en_h enb_h charge_h vdd33 0 rail_regulator
xload_max1 vreg_max 0 load_bank
xload_max2 vreg_max 0 load_bank
xload_max3 vreg_max 0 load_bank
xload_max4 vreg_max 0 load_bank
xload_max5 vreg_max 0 load_bank
xload_max6 vreg_max 0 load_bank
xload_max7 vreg_max 0 load_bank
xload_max8 vreg_max 0 load_bank
xload_max9 vreg_max 0 load_bank
xload_max10 vreg_max 0 load_bank
xload_max11 vreg_max 0 load_bank
xload_max12 vreg_max 0 load_bank
xload_max13 vreg_max 0 load_bank
xload_max14 vreg_max 0 load_bank
xload_max15 vreg_max 0 load_bank
xload_max16 vreg_max 0 load_bank
xload_max17 vreg_max 0 load_bank
xload_max18 vreg_max 0 load_bank
xload_max19 vreg_max 0 load_bank
xload_max20 vreg_max 0 load_bank

* minimum codes, about 110 units
xref_min iref_min en_h enb_h vdd33 0 cgm_ref
xreg_min iref_min vreg_min en_h enb_h charge_h vdd33 0 rail_regulator
xload_min1 vreg_min 0 load_bank
xload_min2 vreg_min 0 load_bank
xload_min3 vreg_min 0 load_bank
xload_min4 vreg_min 0 load_bank
xload_min5 vreg_min 0 load_bank
xload_min6 vreg_min 0 load_bank
xload_min7 vreg_min 0 load_bank
xload_min8 vreg_min 0 load_bank
xload_min9 vreg_min 0 load_bank
xload_min10 vreg_min 0 load_bank
xload_min11 vreg_min 0 load_bank

* Tian probes across the pass-gate resistor XR2
* A current J across a resistor R equals a series source J*R, so the voltage
* injection needs R. The copy below is the same rppd as XR2 and gives it.
ijmax xreg_max.pg xreg_max.pgate dc 0 ac 0
iimax 0 xreg_max.pg dc 0 ac 0
ijmin xreg_min.pg xreg_min.pgate dc 0 ac 0
iimin 0 xreg_min.pg dc 0 ac 0
vrcal rcal 0 1
xrcal rcal 0 0 rppd w=1u l=4u

.control
save v(vreg_max) v(vreg_min) v(xreg_max.pg) v(xreg_max.pgate) v(xreg_min.pg) v(xreg_min.pgate) i(vrcal)
op
let rg = -1/i(vrcal)
let gg = 1/rg
let rail_max_codes = v(vreg_max)
let rail_min_codes = v(vreg_min)

* voltage injection
alter @ijmax[acmag] = gg
alter @ijmin[acmag] = gg
ac dec 40 1e4 1e10
let tv_max = -v(xreg_max.pg)/(v(xreg_max.pg)+1)
let tv_min = -v(xreg_min.pg)/(v(xreg_min.pg)+1)

* current injection
alter @ijmax[acmag] = 0
alter @ijmin[acmag] = 0
alter @iimax[acmag] = 1
alter @iimin[acmag] = 1
ac dec 40 1e4 1e10
let ib_max = (v(xreg_max.pg)-v(xreg_max.pgate))/op1.rg
let ib_min = (v(xreg_min.pg)-v(xreg_min.pgate))/op1.rg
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
let pm_min_deg = (pm_max_codes_deg+pm_min_codes_deg-abs(pm_max_codes_deg-pm_min_codes_deg))/2
let rail_min_v = (op1.rail_max_codes+op1.rail_min_codes-abs(op1.rail_max_codes-op1.rail_min_codes))/2
let rail_max_v = (op1.rail_max_codes+op1.rail_min_codes+abs(op1.rail_max_codes-op1.rail_min_codes))/2
let rail_max_codes_v = op1.rail_max_codes
let rail_min_codes_v = op1.rail_min_codes
print ugf_max_codes_mhz ugf_min_codes_mhz pm_max_codes_deg pm_min_codes_deg dc_gain_max dc_gain_min
print rail_max_codes_v rail_min_codes_v
print pm_min_deg rail_min_v rail_max_v
.endc
.end
