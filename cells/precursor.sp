* precursor stage
.subckt precursor xp xn yp yn a0 a1 at0 at1 at2 vreg vss

* drive code enables from the rail
XDa0N1 a0_enb a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ drives only switch gates, static load
XDa0P1 a0_enb a0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ twice the NMOS for a trip near VREG/2
XDa0N2 a0_en a0_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDa0P2 a0_en a0_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDa1N1 a1_enb a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDa1P1 a1_enb a1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDa1N2 a1_en a1_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDa1P2 a1_en a1_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat0N1 at0_enb at0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat0P1 at0_enb at0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat0N2 at0_en at0_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat0P2 at0_en at0_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat1N1 at1_enb at1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat1P1 at1_enb at1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat1N2 at1_en at1_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat1P2 at1_en at1_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat2N1 at2_enb at2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat2P1 at2_enb at2 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat2N2 at2_en at2_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat2P2 at2_en at2_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter

* drive the P low-pass node
XPL xp lpp vreg vss vreg vss gm_unit wscale=32 $ low-pass gain about 1.75 on XPD, so fewer second-stage units load yp

* load the P low-pass node
XPD lpp lpp vreg vss vreg vss gm_unit wscale=16 $ low-pass pole near 2.7 GHz at tt with the array wiring
XPC lpp vss cap_cmim w=3.6u l=3.6u $ about 20 fF, which lowers the pole for 2.05 dB of range at fast_hot on the extraction

* invert again onto yp
XPS lpp yp vreg vss vreg vss gm_unit wscale=10.5 $ 18.4 flat units of low-pass gain, so the zero stays in the right half plane up to a = 7.5 at every corner

* subtract the P flat path
XPF xp yp vreg vss vreg vss gm_unit wscale=9.5 $ flat base under code a, set so that code a = 0 sits near the real-axis crossing of H(2.5 GHz)

* add code a units, P half
XPA0 xp yp a0_en a0_enb vreg vss gm_unit wscale=0.5 $ half unit, the 0.5 step
XPA1 xp yp a1_en a1_enb vreg vss gm_unit $ one unit
XPT0A xp yp at0_en at0_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit
XPT1A xp yp at1_en at1_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit
XPT2A xp yp at2_en at2_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit

* load yp
XPR yp cm vss rppd w=4u l=2.2u $ 160 ohm with its heads, 4 um wide so that the heads track the reference resistor

* drive the N low-pass node
XNL xn lpn vreg vss vreg vss gm_unit wscale=32 $ same as XPL

* load the N low-pass node
XND lpn lpn vreg vss vreg vss gm_unit wscale=16 $ same as XPD
XNC lpn vss cap_cmim w=3.6u l=3.6u $ same as XPC

* invert again onto yn
XNS lpn yn vreg vss vreg vss gm_unit wscale=10.5 $ same as XPS

* subtract the N flat path
XNF xn yn vreg vss vreg vss gm_unit wscale=9.5 $ same as XPF

* add code a units, N half
XNA0 xn yn a0_en a0_enb vreg vss gm_unit wscale=0.5 $ half unit, the 0.5 step
XNA1 xn yn a1_en a1_enb vreg vss gm_unit $ one unit
XNT0A xn yn at0_en at0_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit
XNT1A xn yn at1_en at1_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit
XNT2A xn yn at2_en at2_enb vreg vss gm_unit wscale=2 $ two units for each thermometer bit

* load yn
XNR yn cm vss rppd w=4u l=2.2u $ same as XPR

* hold the common-mode node
XCM cm cm vreg vss vreg vss gm_unit wscale=12 $ 12 diodes hold the chain's common-mode gain to a few, for the wake
XCC cm vss cap_cmim w=18u l=18u $ about 0.5 pF of decoupling
.ends
