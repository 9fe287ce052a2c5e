Wake record for the lane model: minimum codes, en just before a clock edge
.include ../benches/chip_common.inc
.include sg13g2_stdcell.spice

* raise en from rest 100 ps before the clock edge at 12 ns
Ven en_source vss PWL(0 0 11.9n 0 11.95n {vddl})

* Hold every code pin low, where the chain's common-mode gain is about -3 against about -0.2 at maximum codes, and
* where the output common mode settled last of the wake bench's single-rise records at every corner.
Va0 a0_source vss 0
Va1 a1_source vss 0
Vat0 at0_source vss 0
Vat1 at1_source vss 0
Vat2 at2_source vss 0
Vb0 b0_source vss 0
Vb1 b1_source vss 0
Vbt0 bt0_source vss 0
Vbt1 bt1_source vss 0
Vbt2 bt2_source vss 0

* hold the input quiet at its source common mode
Vchp chp vss 0.6
Vchn chn vss 0.6

* Relax reltol to 1e-3 for this record alone, because it halves the run and moved the tt wake-up time by only
* 0.5 ns (66.2 to 66.8 ns). The wake rows are judged by the wake bench at the configuration's tolerance.
.option xtrtol=7 reltol=1e-3
.save v(en) v(vreg) v(outp) v(outn) v(ready)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 611.9n
let outcm = (v(outp) + v(outn)) / 2
wrdata wake_record.dat en vreg outcm ready
.endc
.end
