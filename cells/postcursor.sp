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
XPF yp outp vreg vss vreg vss gm_unit wscale=6 $ 12 half units on 12 diodes, flat gain about 0.8

* drive the P low-pass node
XPL yp lpp vreg vss vreg vss gm_unit wscale=5 $ 10 half units, the base that code b adds to, so c rises 2.5 times over code b and the best tt code sits near b = 2

* add code b units to the P low-pass drive
XPB0 yp lpp b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one half unit
XPB1_ yp lpp b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XPT0_ yp lpp bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT1_ yp lpp bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XPT2_ yp lpp bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load the P low-pass node
XPD lpp lpp vreg vss vreg vss gm_unit wscale=4.5 $ 9 half-unit diodes, low-pass gain 0.85 to 2.2 over code b
XPC lpp vss cap_cmim w=6.6u l=6.6u $ about 65 fF beside about 29 fF of array wiring, which puts the tt peaks at 1.6 to 2.0 GHz

* subtract the P low-pass path
XPS lpp outp vreg vss vreg vss gm_unit wscale=1.5 $ 3 half units, c from 0.18 of the flat gain at b = 0 to 0.46 at b = 15

* load outp
XPY outp outp vreg vss vreg vss gm_unit wscale=6 $ 12 half-unit diodes, gain traded for an output pole near 3.9 GHz at tt on the extraction

* invert yn onto outn
XNF yn outn vreg vss vreg vss gm_unit wscale=6 $ 12 half units on 12 diodes, flat gain about 0.8

* drive the N low-pass node
XNL yn lpn vreg vss vreg vss gm_unit wscale=5 $ 10 half units, the base that code b adds to, so c rises 2.5 times over code b and the best tt code sits near b = 2

* add code b units to the N low-pass drive
XNB0 yn lpn b0_en b0_enb vreg vss gm_unit wscale=0.5 $ one half unit
XNB1_ yn lpn b1_en b1_enb vreg vss gm_unit wscale=1 $ two half units
XNT0_ yn lpn bt0_en bt0_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT1_ yn lpn bt1_en bt1_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit
XNT2_ yn lpn bt2_en bt2_enb vreg vss gm_unit wscale=2 $ four half units for each thermometer bit

* load the N low-pass node
XND lpn lpn vreg vss vreg vss gm_unit wscale=4.5 $ 9 half-unit diodes, low-pass gain 0.85 to 2.2 over code b
XNC lpn vss cap_cmim w=6.6u l=6.6u $ about 65 fF beside about 29 fF of array wiring, which puts the tt peaks at 1.6 to 2.0 GHz

* subtract the N low-pass path
XNS lpn outn vreg vss vreg vss gm_unit wscale=1.5 $ 3 half units, c from 0.18 of the flat gain at b = 0 to 0.46 at b = 15

* load outn
XNY outn outn vreg vss vreg vss gm_unit wscale=6 $ 12 half-unit diodes, gain traded for an output pole near 3.9 GHz at tt on the extraction
.ends
