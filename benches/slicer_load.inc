* slicer input load in reset
.subckt slicer_load inp inn vreg vss

* hold the NMOS pair in reset, drains precharged and tail off
XMN1 dnp inp tailn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ input pair of a 5 Gb/s comparator
XMN2 dnn inn tailn vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u $ matches XMN1
XMN3 tailn vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u $ clocked tail, off in reset
XMN4 dnp vss vreg vreg sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ reset switch, on
XMN5 dnn vss vreg vreg sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u $ matches XMN4

* hold the PMOS pair in reset, drains discharged and tail off
XMP1 dpp inp tailp vreg sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u $ 1.5 times the NMOS for the weaker hole mobility
XMP2 dpn inn tailp vreg sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u $ matches XMP1
XMP3 tailp vreg vreg vreg sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u $ clocked tail, off in reset
XMP4 dpp vreg vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ reset switch, on
XMP5 dpn vreg vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ matches XMP4
.ends
