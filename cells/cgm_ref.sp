* constant-gm reference
.subckt cgm_ref iref en_h enb_h vdd33 vss

* beta multiplier core
XM1 n1 n1 vss vss sg13_hv_nmos w=10u l=1u m=16 ad=3p as=3p pd=20.6u ps=20.6u $ gm device, gm/Id near the units' 12 S/A
XM2 p1 n1 ns vss sg13_hv_nmos w=10u l=1u m=128 ad=3p as=3p pd=20.6u ps=20.6u $ K = 8
XR1 ns vss vss rppd w=4u l=13.25u $ sets gm of XM1
XM3 n1 p1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=32 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ long L for supply rejection
XM4 p1 p1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=32 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* output sink
XM5 iref n1 s5 vss sg13_hv_nmos w=10u l=1u m=128 ad=3p as=3p pd=20.6u ps=20.6u $ copy of XM2 on a copy of XR1, so XM1's offset reaches iref only through the core
XR5 s5 vss vss rppd w=4u l=13.25u

* start-up
XM6 su enb_h vdd33 vdd33 sg13_hv_pmos w=0.45u l=20u ad=0.135p as=0.135p pd=1.5u ps=1.5u $ weak pull-up
XM7 su n1 vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ holds su low once the core runs
XM8 p1 su vss vss sg13_hv_nmos w=8u l=0.45u ad=2.4p as=2.4p pd=16.6u ps=16.6u $ kicks the PMOS mirror on
XM12 iref su vss vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ pulls the regulator's mirror gate off vdd33 during start-up, so the replica is up within the charge phase

* clamps while disabled
XM9 p1 en_h vdd33 vdd33 sg13_hv_pmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM10 n1 enb_h vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM11 su enb_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends
