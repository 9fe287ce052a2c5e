Wake from enable, three records in one transient
.include chip_common.inc

* Three records of 600 ns each, with en low for 100 ns between them so that the reference restarts from zero:
* maximum codes with en just before a clock edge, maximum codes with en just after one, and minimum codes
* with en dropped for 20 ns during the wake (figures from the second rise).
Ven en_source vss PWL(0 0 11.9n 0 11.95n {vddl} 611.9n {vddl} 611.95n 0 712.1n 0 712.15n {vddl} 1312.1n {vddl}
+ 1312.15n 0 1411.9n 0 1411.95n {vddl} 1491.9n {vddl} 1491.95n 0 1511.9n 0 1511.95n {vddl})

* hold codes at maximum for two records, then at minimum
.param code_step=1362n
Va0 a0_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Va1 a1_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vat0 at0_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vat1 at1_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vat2 at2_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vb0 b0_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vb1 b1_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vbt0 bt0_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vbt1 bt1_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)
Vbt2 bt2_source vss PWL(0 {vddl} {code_step} {vddl} {code_step + 1n} 0)

* hold the input quiet at its source common mode
Vchp chp vss 0.6
Vchn chn vss 0.6

.option xtrtol=7
.save v(en) v(vreg) v(outp) v(outn) v(ready) v(xdut.xrail.rep) v(xdut.bypass_h) v(xdut.xp) v(xdut.xn)
.save @n.xdut.xref.xm5.nsg13_hv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2112n
let outcm = (v(outp) + v(outn)) / 2
let incm = (v(xdut.xp) + v(xdut.xn)) / 2
let iref = @n.xdut.xref.xm5.nsg13_hv_nmos[ids]
let replica = v(xdut.xrail.rep)
let bypass = v(xdut.bypass_h)
wrdata wake.dat en vreg outcm iref ready replica bypass incm
.endc
.end
