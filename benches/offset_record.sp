Settled chip at the datasheet codes, the source of the offset bench's node sets
.include chip_common.inc
.include static_drive.inc

* hold the input quiet at its source common mode
Vchp chp vss 0.6
Vchn chn vss 0.6

.option xtrtol=7

.control
* keep the last nanosecond only, well after ready at about 180 ns
tran 0.5n 400n 399n
meas tran rail_v find v(vreg) at=400n
set filetype=ascii
write offset_record.raw
.endc
.end
