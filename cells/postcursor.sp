* postcursor stage
.subckt postcursor yp yn outp outn b0 b1 bt0 bt1 bt2 vreg vss

* drive code enables from the rail
XDb0N1 b0_enb b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ drives only switch gates, static load
XDb0P1 b0_enb b0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ twice the NMOS for a trip near VREG/2
XDb0N2 b0_en b0_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDb0P2 b0_en b0_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDb1N1 b1_enb b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDb1P1 b1_enb b1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDb1N2 b1_en b1_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDb1P2 b1_en b1_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt0N1 bt0_enb bt0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt0P1 bt0_enb bt0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt0N2 bt0_en bt0_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt0P2 bt0_en bt0_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt1N1 bt1_enb bt1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt1P1 bt1_enb bt1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt1N2 bt1_en bt1_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt1P2 bt1_en bt1_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt2N1 bt2_enb bt2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt2P1 bt2_enb bt2 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt2N2 bt2_en bt2_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt2P2 bt2_en bt2_enb vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter

* invert yp onto outp
XPF yp outp vreg vss vreg vss gm_unit wscale=14 $ flat gain about 1.1 on XPR

* drive the P low-pass node
XPL yp lpp vreg vss vreg vss gm_unit wscale=3 $ base that code b adds to, so code b = 0 peaks by about 1.3 dB and the best code sits inside the range

* add code b units to the P low-pass drive
XPB0 yp lpp b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one half unit
XPB1_ yp lpp b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XPT0_ yp lpp bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT1_ yp lpp bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT2_ yp lpp bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load the P low-pass node
XPD lpp lpp vreg vss vreg vss gm_unit wscale=5 $ low-pass gain about 0.75 to 2 over code b
XPC lpp vss cap_cmim w=10.2u l=10.2u $ about 150 fF, which holds the strongest code at 2.38 GHz at fast_hot on the extraction

* subtract the P low-pass path
XPS lpp outp vreg vss vreg vss gm_unit wscale=4 $ low-pass share of outp against the 14 flat units

* load outp
XPR outp cmo vss rppd w=2u l=3.97u $ 550 ohm, gain traded for an output pole near 4 GHz at tt

* invert yn onto outn
XNF yn outn vreg vss vreg vss gm_unit wscale=14 $ same as XPF

* drive the N low-pass node
XNL yn lpn vreg vss vreg vss gm_unit wscale=3 $ same as XPL

* add code b units to the N low-pass drive
XNB0 yn lpn b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one half unit
XNB1_ yn lpn b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XNT0_ yn lpn bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT1_ yn lpn bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT2_ yn lpn bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load the N low-pass node
XND lpn lpn vreg vss vreg vss gm_unit wscale=5 $ same as XPD
XNC lpn vss cap_cmim w=10.2u l=10.2u $ same as XPC

* subtract the N low-pass path
XNS lpn outn vreg vss vreg vss gm_unit wscale=4 $ same as XPS

* load outn
XNR outn cmo vss rppd w=2u l=3.97u $ same as XPR

* hold the common-mode node
XCM cmo cmo vreg vss vreg vss gm_unit wscale=12 $ 12 diodes hold the chain's common-mode gain to a few, for the wake
XCC cmo vss cap_cmim w=18u l=18u $ about 0.5 pF of decoupling
.ends
