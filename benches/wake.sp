Wake from enable, one record chosen by the record parameter
.include chip_common.inc

* Record 1 raises en 100 ps before the clock edge at 12 ns and record 2 raises it 100 ps after, both at maximum
* codes. Record 3 holds minimum codes and drops en for 20 ns, 80 ns after its first rise. Record 4 holds minimum
* codes and raises en once, 100 ps before the edge at 12 ns, so that the input nodes start from rest where the chain's
* common-mode gain is about -3, against about -0.2 at maximum codes. Every record runs for 600 ns from its last rise,
* and each starts from rest, so the reference starts from zero.
.param record=1
.param en_rise={record == 2 ? 12.1n : 11.9n}
.param en_drop={record == 3 ? en_rise + 80n : 10u}
.param en_return={en_drop + 20n}
.param en_last={record == 3 ? en_return : en_rise}
.param code_level={record >= 3 ? 0 : vddl}
.csparam stop_time={en_last + 600n}
Ven en_source vss PWL(0 0 {en_rise} 0 {en_rise + 50p} {vddl} {en_drop} {vddl} {en_drop + 50p} 0 {en_return} 0
+ {en_return + 50p} {vddl})

* hold every code pin at the record's level
Va0 a0_source vss {code_level}
Va1 a1_source vss {code_level}
Vat0 at0_source vss {code_level}
Vat1 at1_source vss {code_level}
Vat2 at2_source vss {code_level}
Vb0 b0_source vss {code_level}
Vb1 b1_source vss {code_level}
Vbt0 bt0_source vss {code_level}
Vbt1 bt1_source vss {code_level}
Vbt2 bt2_source vss {code_level}

* hold the input quiet at its source common mode
Vchp chp vss 0.6
Vchn chn vss 0.6

.option xtrtol=7
.save v(en) v(clk) v(vreg) v(outp) v(outn) v(ready) v(xdut.xrail.rep) v(xdut.bypass_h) v(xdut.xp) v(xdut.xn)
.save @n.xdut.xref.xm5.nsg13_hv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time
let outcm = (v(outp) + v(outn)) / 2
let incm = (v(xdut.xp) + v(xdut.xn)) / 2
let iref = @n.xdut.xref.xm5.nsg13_hv_nmos[ids]
let replica = v(xdut.xrail.rep)
let bypass = v(xdut.bypass_h)
wrdata wake.dat en clk vreg outcm iref ready replica bypass incm
.endc
.end
