* input coupling and bias
.subckt input_bias inp inn xp xn bypass_h vreg vss

* couple the input
XCP inp xp cap_cmim w=31.5u l=31.5u $ 1.5 pF, about 14 times the precursor input, so 6 to 7% is lost
XCN inn xn cap_cmim w=31.5u l=31.5u $ matches XCP

* bias the input nodes
XRP xp bias vss rppd w=0.5u l=157u $ 80 kohm, coupling R C 128 ns at tt and 106 ns at fast_hot
XRN xn bias vss rppd w=0.5u l=157u $ matches XRP

* hold the bias node at the unit trip point
XB bias bias vreg vss vreg vss gm_unit wscale=8 $ eight diode units, about 0.7 kohm, so the common mode settles with the switch

* bypass the resistors during wake
XSP xp bypass_h bias vss sg13_hv_nmos w=0.5u l=0.45u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ about 3.7 kohm, differential R C 5 to 6 ns
XSN xn bypass_h bias vss sg13_hv_nmos w=0.5u l=0.45u ad=0.15p as=0.15p pd=1.6u ps=1.6u $ matches XSP

* add wire loads
XWP xp vss cparasitic c=4f $ coupling cap to the cell port
XWN xn vss cparasitic c=4f $ same as XWP
XWB bias vss cparasitic c=3f $ resistor ends, switches and bias units
.ends
