PRBS-7 through the reference channel, whole equalizer from enable
.include ../build/stimulus/link_prbs7.inc

* scale the transmitter's 200 mVppd
.param amplitude_scale=1

.include chip_common.inc
.include static_drive.inc
.option xtrtol=7
.save v(outp) v(outn) v(ready)

.control
set wr_singlescale
set wr_vecnames
tran 20p 238n
wrdata link.dat outp outn ready
.endc
.end
