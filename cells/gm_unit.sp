* gm unit cell
.subckt gm_unit in out en enb vreg vss wscale=1
* inverter pair
XM1 out in sp vreg sg13_lv_pmos w=0.5u l=0.13u m={2*wscale} ad=0.15p as=0.15p pd=1.6u ps=1.6u $ two fingers a unit, so a half unit is one finger of the same device; trip point near VREG/2
XM2 out in sn vss sg13_lv_nmos w=0.3u l=0.13u m={2*wscale} ad=0.09p as=0.09p pd=1.2u ps=1.2u $ about 7 uA a unit at 1.13 V with moderate inversion
* enable switches
XM3 sp enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u m={2*wscale} ad=0.3p as=0.3p pd=2.6u ps=2.6u $ twice the inverter width, so the drop is a few mV
XM4 sn en vss vss sg13_lv_nmos w=0.6u l=0.13u m={2*wscale} ad=0.18p as=0.18p pd=1.8u ps=1.8u $ twice the inverter width, so the drop is a few mV
.ends
