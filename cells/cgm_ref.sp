* constant-gm reference
.subckt cgm_ref iref en_h enb_h vdd33 vss

* beta multiplier core
XM1 n1 n1 vss vss sg13_hv_nmos w=10u l=1u m=16 ad=3p as=3p pd=20.6u ps=20.6u $ gm device, gm/Id near the units' 12 S/A
XM2 p1 n1 ns vss sg13_hv_nmos w=10u l=1u m=128 ad=3p as=3p pd=20.6u ps=20.6u $ K = 8
XR1 ns vss vss rppd w=4u l=15.3u $ sets gm of XM1
XM3 n1 p1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=16 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ long L for supply rejection
XM4 p1 p1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=16 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* output sink
XM5 iref n1 vss vss sg13_hv_nmos w=10u l=1u m=16 ad=3p as=3p pd=20.6u ps=20.6u $ equal to the core current

* start-up
XM6 su enb_h vdd33 vdd33 sg13_hv_pmos w=0.45u l=40u ad=0.135p as=0.135p pd=1.5u ps=1.5u $ weak pull-up, about 1 uA
XM7 su n1 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ holds su low once the core runs
XM8 p1 su vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ kicks the PMOS mirror on

* clamps while disabled
XM9 p1 en_h vdd33 vdd33 sg13_hv_pmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM10 n1 enb_h vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM11 su enb_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends
