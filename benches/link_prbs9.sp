PRBS-9 through the reference channel, whole equalizer from enable
.include ../build/stimulus/link_prbs9.inc

* scale the transmitter's 200 mVppd
.param amplitude_scale=1

.include chip_common.inc
.include static_drive.inc
.option xtrtol=7
* A 1e-4 relative tolerance holds each node to about 60 uV at its 0.6 V common mode. At 1e-3 the PRBS-9 record's
* full swing read 0.12 mV above the figure that 5 ps and 10 ps steps agree on. The CI run of 4e3182f spent about
* 6% more on the link benches than the run before it, inside the spread of repeat runs.
.option reltol=1e-4
.save v(outp) v(outn) v(ready)

.control
set wr_singlescale
set wr_vecnames
tran 20p 316n
wrdata link.dat outp outn ready
.endc
.end
