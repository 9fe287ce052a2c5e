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
XPF yp outp vreg vss vreg vss gm_unit wscale=6.5 $ 13 half units on 12 diodes, flat gain near 1

* drive the P low-pass node
XPL yp lpp vreg vss vreg vss gm_unit wscale=1.5 $ 3 half units, light load on the precursor output

* load the P low-pass node
XPD lpp lpp vreg vss vreg vss gm_unit wscale=4 $ 8 half-unit diodes, 0.81 GHz pole with the cap
XPC lpp vss cap_cmim w=6.06u l=6.06u $ 55 fF, pole near 0.8 GHz centres the peaks in band

* subtract the P low-pass path
XPS lpp outp vreg vss vreg vss gm_unit wscale=8.5 $ 17 half units, the fixed part of the low-pass second stage

* add code b units, P half
XPB0 lpp outp b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one unit
XPB1_ lpp outp b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XPT0_ lpp outp bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT1_ lpp outp bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT2_ lpp outp bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load outp
XPY outp outp vreg vss vreg vss gm_unit wscale=6 $ 12 half-unit diodes set the output level near VREG/2


* invert yn onto outn
XNF yn outn vreg vss vreg vss gm_unit wscale=6.5 $ 13 half units on 12 diodes, flat gain near 1

* drive the N low-pass node
XNL yn lpn vreg vss vreg vss gm_unit wscale=1.5 $ 3 half units, light load on the precursor output

* load the N low-pass node
XND lpn lpn vreg vss vreg vss gm_unit wscale=4 $ 8 half-unit diodes, 0.81 GHz pole with the cap
XNC lpn vss cap_cmim w=6.06u l=6.06u $ 55 fF, pole near 0.8 GHz centres the peaks in band

* subtract the N low-pass path
XNS lpn outn vreg vss vreg vss gm_unit wscale=8.5 $ 17 half units, the fixed part of the low-pass second stage

* add code b units, N half
XNB0 lpn outn b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one unit
XNB1_ lpn outn b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XNT0_ lpn outn bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT1_ lpn outn bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT2_ lpn outn bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load outn
XNY outn outn vreg vss vreg vss gm_unit wscale=6 $ 12 half-unit diodes set the output level near VREG/2
.ends
