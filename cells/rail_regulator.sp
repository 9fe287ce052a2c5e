* replica rail regulator

* replica row of sixteen units, each drawn on its own
.subckt replica_row rep vss
XU1 r1 r1 rep vss rep vss gm_unit
XU2 r2 r2 rep vss rep vss gm_unit
XU3 r3 r3 rep vss rep vss gm_unit
XU4 r4 r4 rep vss rep vss gm_unit
XU5 r5 r5 rep vss rep vss gm_unit
XU6 r6 r6 rep vss rep vss gm_unit
XU7 r7 r7 rep vss rep vss gm_unit
XU8 r8 r8 rep vss rep vss gm_unit
XU9 r9 r9 rep vss rep vss gm_unit
XU10 r10 r10 rep vss rep vss gm_unit
XU11 r11 r11 rep vss rep vss gm_unit
XU12 r12 r12 rep vss rep vss gm_unit
XU13 r13 r13 rep vss rep vss gm_unit
XU14 r14 r14 rep vss rep vss gm_unit
XU15 r15 r15 rep vss rep vss gm_unit
XU16 r16 r16 rep vss rep vss gm_unit
.ends

.subckt rail_regulator iref vreg en_h enb_h charge_h vdd33 vss

* reference mirror
XM1 iref iref vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=16 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ diode for the cgm_ref sink
XM2 cg iref vdd33 vdd33 sg13_hv_pmos w=8u l=1u m=60 ad=2.4p as=2.4p pd=16.6u ps=16.6u $ 3.75 x Iref, 64 unit currents; 128 took the active power to 9.5 mW

* replica level shift and replica
XM3 cg cg rep vss sg13_hv_nmos w=10u l=0.45u m=8 ad=3p as=3p pd=20.6u ps=20.6u $ gate drive for the charger
XU1 rep vss replica_row
XU2 rep vss replica_row
XU3 rep vss replica_row
XU4 rep vss replica_row
XCW1 rep vss cparasitic c=40f

* error amplifier first stage
XM4 tail iref vdd33 vdd33 sg13_hv_pmos w=12u l=1u m=3 ad=3.6p as=3.6p pd=24.6u ps=24.6u
XM5 na rep tail vdd33 sg13_hv_pmos w=10u l=2u m=3 ad=3p as=3p pd=20.6u ps=20.6u
XM6 out1 vreg tail vdd33 sg13_hv_pmos w=10u l=2u m=3 ad=3p as=3p pd=20.6u ps=20.6u
XM7 na na vss vss sg13_hv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ long and strongly inverted, so its offset over the pair's gm stays small
XM8 out1 na vss vss sg13_hv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u

* error amplifier second stage
XM9 pg out1 vss vss sg13_hv_nmos w=13.4u l=1u ad=4p as=4p pd=27.4u ps=27.4u
XM10 pg iref vdd33 vdd33 sg13_hv_pmos w=40u l=1u ad=12p as=12p pd=80.6u ps=80.6u
XR1 out1 cz vss rppd w=1u l=20u $ zero nulling
XC1 cz pg cap_cmim w=18u l=18u $ Miller

* pass device and decoupling
XR2 pg pgate vss rppd w=1u l=4u $ gate stopper, also the loop-gain break
XM11 vreg pgate vdd33 vdd33 sg13_hv_pmos w=100u l=0.45u ad=30p as=30p pd=200.6u ps=200.6u
XC2 vreg vss cap_cmim w=58u l=58u $ decoupling

* charger
XM12 chg chg vdd33 vdd33 sg13_hv_pmos w=11.8u l=0.45u ad=3.54p as=3.54p pd=24.2u ps=24.2u $ pass mirrors it 8.5 x
XM13 chd chargeb chg vdd33 sg13_hv_pmos w=20u l=0.45u ad=6p as=6p pd=40.6u ps=40.6u
XM14 chd cg vreg vss sg13_hv_nmos w=20u l=0.45u ad=6p as=6p pd=40.6u ps=40.6u $ stops near the replica voltage
XM15 pg chargeb chg vdd33 sg13_hv_pmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ parks the pass gate on the charger

* park first stage output
XM16 park iref vdd33 vdd33 sg13_hv_pmos w=10u l=1u ad=3p as=3p pd=20.6u ps=20.6u
XM17 park park vss vss sg13_hv_nmos w=3.35u l=1u ad=1p as=1p pd=7.3u ps=7.3u $ quarter of XM9
XM18 out1 charge_h park vss sg13_hv_nmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* charge inverter
XM19 chargeb charge_h vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XM20 chargeb charge_h vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* clamps while disabled
XM21 iref en_h vdd33 vdd33 sg13_hv_pmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM22 pg en_h vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XM23 vreg enb_h vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM24 rep enb_h vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM25 cg enb_h vss vss sg13_hv_nmos w=4u l=0.45u ad=1.2p as=1.2p pd=8.6u ps=8.6u
XM26 out1 enb_h vss vss sg13_hv_nmos w=1u l=0.45u ad=0.3p as=0.3p pd=2.6u ps=2.6u
.ends
