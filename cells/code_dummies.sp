* code unit dummies
.subckt code_dummies a0 a1 at0 at1 at2 b0 b1 bt0 bt1 bt2 vreg vss

* drive dummy enables from the rail
* Each pin takes the stages' two-inverter driver, with the outputs swapped: the first inverter's output
* enables the dummies, so they conduct exactly while the code units are off.
XDa0N1 a0_off a0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ drives only switch gates, static load
XDa0P1 a0_off a0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ twice the NMOS for a trip near VREG/2
XDa0N2 a0_on a0_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDa0P2 a0_on a0_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDa1N1 a1_off a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDa1P1 a1_off a1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDa1N2 a1_on a1_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDa1P2 a1_on a1_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat0N1 at0_off at0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat0P1 at0_off at0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat0N2 at0_on at0_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat0P2 at0_on at0_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat1N1 at1_off at1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat1P1 at1_off at1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat1N2 at1_on at1_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat1P2 at1_on at1_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDat2N1 at2_off at2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDat2P1 at2_off at2 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDat2N2 at2_on at2_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDat2P2 at2_on at2_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDb0N1 b0_off b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDb0P1 b0_off b0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDb0N2 b0_on b0_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDb0P2 b0_on b0_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDb1N1 b1_off b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDb1P1 b1_off b1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDb1N2 b1_on b1_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDb1P2 b1_on b1_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt0N1 bt0_off bt0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt0P1 bt0_off bt0 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt0N2 bt0_on bt0_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt0P2 bt0_on bt0_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt1N1 bt1_off bt1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt1P1 bt1_off bt1 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt1N2 bt1_on bt1_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt1P2 bt1_on bt1_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter
XDbt2N1 bt2_off bt2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first driver
XDbt2P1 bt2_off bt2 vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first driver
XDbt2N2 bt2_on bt2_off vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first inverter
XDbt2P2 bt2_on bt2_off vreg vreg sg13_lv_pmos w=1.0u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ same as the first inverter

* Each dummy is diode-connected on a node of its own, so it draws its group's current at the trip point and
* loads no signal node. Its name and wscale are those of the code group it stands in for, and must follow
* that group when the stage is resized.
* An idle dummy's node is held at vss by its own switch, because a node left floating between off
* switches stopped the operating point at slow_cold (gmin and source stepping both failed).

* stand in for precursor code a, P half
XPA0 dummy_pa0 dummy_pa0 a0_off a0_on vreg vss gm_unit wscale=0.5 $ matches precursor XPA0, the 0.5 step
XHPA0 dummy_pa0 a0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ leakage only while the dummy conducts
XPA1 dummy_pa1 dummy_pa1 a1_off a1_on vreg vss gm_unit wscale=1 $ matches precursor XPA1, the 1 step
XHPA1 dummy_pa1 a1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT0A dummy_pt0a dummy_pt0a at0_off at0_on vreg vss gm_unit wscale=2 $ matches precursor XPT0A, thermometer bit
XHPT0A dummy_pt0a at0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT1A dummy_pt1a dummy_pt1a at1_off at1_on vreg vss gm_unit wscale=2 $ matches precursor XPT1A, thermometer bit
XHPT1A dummy_pt1a at1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT2A dummy_pt2a dummy_pt2a at2_off at2_on vreg vss gm_unit wscale=2 $ matches precursor XPT2A, thermometer bit
XHPT2A dummy_pt2a at2_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch

* stand in for precursor code a, N half
XNA0 dummy_na0 dummy_na0 a0_off a0_on vreg vss gm_unit wscale=0.5 $ matches precursor XNA0, the 0.5 step
XHNA0 dummy_na0 a0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNA1 dummy_na1 dummy_na1 a1_off a1_on vreg vss gm_unit wscale=1 $ matches precursor XNA1, the 1 step
XHNA1 dummy_na1 a1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT0A dummy_nt0a dummy_nt0a at0_off at0_on vreg vss gm_unit wscale=2 $ matches precursor XNT0A, thermometer bit
XHNT0A dummy_nt0a at0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT1A dummy_nt1a dummy_nt1a at1_off at1_on vreg vss gm_unit wscale=2 $ matches precursor XNT1A, thermometer bit
XHNT1A dummy_nt1a at1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT2A dummy_nt2a dummy_nt2a at2_off at2_on vreg vss gm_unit wscale=2 $ matches precursor XNT2A, thermometer bit
XHNT2A dummy_nt2a at2_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch

* stand in for postcursor code b, P half
XPB0 dummy_pb0 dummy_pb0 b0_off b0_on vreg vss gm_unit wscale=0.5 $ matches postcursor XPB0, one half unit
XHPB0 dummy_pb0 b0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPB1_ dummy_pb1 dummy_pb1 b1_off b1_on vreg vss gm_unit wscale=1 $ matches postcursor XPB1_, two half units
XHPB1_ dummy_pb1 b1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT0_ dummy_pt0b dummy_pt0b bt0_off bt0_on vreg vss gm_unit wscale=2 $ matches postcursor XPT0_, thermometer bit
XHPT0_ dummy_pt0b bt0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT1_ dummy_pt1b dummy_pt1b bt1_off bt1_on vreg vss gm_unit wscale=2 $ matches postcursor XPT1_, thermometer bit
XHPT1_ dummy_pt1b bt1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XPT2_ dummy_pt2b dummy_pt2b bt2_off bt2_on vreg vss gm_unit wscale=2 $ matches postcursor XPT2_, thermometer bit
XHPT2_ dummy_pt2b bt2_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch

* stand in for postcursor code b, N half
XNB0 dummy_nb0 dummy_nb0 b0_off b0_on vreg vss gm_unit wscale=0.5 $ matches postcursor XNB0, one half unit
XHNB0 dummy_nb0 b0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNB1_ dummy_nb1 dummy_nb1 b1_off b1_on vreg vss gm_unit wscale=1 $ matches postcursor XNB1_, two half units
XHNB1_ dummy_nb1 b1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT0_ dummy_nt0b dummy_nt0b bt0_off bt0_on vreg vss gm_unit wscale=2 $ matches postcursor XNT0_, thermometer bit
XHNT0_ dummy_nt0b bt0_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT1_ dummy_nt1b dummy_nt1b bt1_off bt1_on vreg vss gm_unit wscale=2 $ matches postcursor XNT1_, thermometer bit
XHNT1_ dummy_nt1b bt1_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch
XNT2_ dummy_nt2b dummy_nt2b bt2_off bt2_on vreg vss gm_unit wscale=2 $ matches postcursor XNT2_, thermometer bit
XHNT2_ dummy_nt2b bt2_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ same as the first hold switch

.ends
