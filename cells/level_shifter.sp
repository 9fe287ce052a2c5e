* 1.2 V to 3.3 V level shifter
.subckt level_shifter a ah ahb vddl vdd33 vss

* input complement on vddl
XM1 abar a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ drives the 8u gate of M4
XM2 abar a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ twice the NMOS for a mid-rail trip

* pull-downs, gated at vddl
XM3 xb a vss vss sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ still flips at vddl 0.85 V, ss, -20 C, vdd33 3.6 V
XM4 x abar vss vss sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ matches M3

* cross-coupled loads
XM5 xb x vdd33 vdd33 sg13_hv_pmos w=0.4u l=1u ad=0.12p as=0.12p pd=1.4u ps=1.4u $ weak so that M3 wins the fight
XM6 x xb vdd33 vdd33 sg13_hv_pmos w=0.4u l=1u ad=0.12p as=0.12p pd=1.4u ps=1.4u $ matches M5

* output buffers, ah from x and ahb from xb
XM7 xi x vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ small, to keep the load on x low
XM8 xi x vdd33 vdd33 sg13_hv_pmos w=1.2u l=0.45u ad=0.36p as=0.36p pd=3u ps=3u $ twice the NMOS
XM9 ah xi vss vss sg13_hv_nmos w=3u l=0.45u ad=0.9p as=0.9p pd=6.6u ps=6.6u $ sub-ns edge into 200 fF of gates
XM10 ah xi vdd33 vdd33 sg13_hv_pmos w=6u l=0.45u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ twice the NMOS
XM11 xbi xb vss vss sg13_hv_nmos w=0.6u l=0.45u ad=0.18p as=0.18p pd=1.8u ps=1.8u $ same as M7
XM12 xbi xb vdd33 vdd33 sg13_hv_pmos w=1.2u l=0.45u ad=0.36p as=0.36p pd=3u ps=3u $ same as M8
XM13 ahb xbi vss vss sg13_hv_nmos w=3u l=0.45u ad=0.9p as=0.9p pd=6.6u ps=6.6u $ same as M9
XM14 ahb xbi vdd33 vdd33 sg13_hv_pmos w=6u l=0.45u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ same as M10
.ends
