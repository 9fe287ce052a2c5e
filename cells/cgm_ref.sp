* constant-gm reference
.subckt cgm_ref iref en_h enb_h vdd33 vss

* beta multiplier core
XM1 n1 n1 vss vss sg13_hv_nmos w=5u l=1u ad=1.5p as=1.5p pd=10.6u ps=10.6u $ gm device, gm/Id near the units' 12 S/A
XM2 p1 n1 ns vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u $ K = 4
XR1 ns vss vss rppd w=1u l=80u $ sets gm of XM1
XM3 n1 p1 vdd33 vdd33 sg13_hv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ long L for supply rejection
XM4 p1 p1 vdd33 vdd33 sg13_hv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* output sink
XM5 iref n1 vss vss sg13_hv_nmos w=20u l=1u ad=6p as=6p pd=40.6u ps=40.6u $ 4 x the core current

* start-up
XM6 su enb_h vdd33 vdd33 sg13_hv_pmos w=0.45u l=40u ad=0.135p as=0.135p pd=1.5u ps=1.5u $ weak pull-up, about 1 uA
XM7 su n1 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ holds su low once the core runs
XM8 p1 su vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ kicks the PMOS mirror on

* clamps while disabled
XM9 p1 en_h vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XM10 n1 enb_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XM11 su enb_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends
