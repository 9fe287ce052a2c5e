3.3 V supply power with enable low and with PRBS data at maximum codes
.include ../build/stimulus/link_prbs9.inc

* hold the transmitter at its 200 mVppd
.param amplitude_scale=1

.include chip_common.inc
.include static_drive.inc
.param t_enable=30n
.param a_index=15
.param b_index=15
.option xtrtol=7
.save i(vdd33) v(vdd33) v(ready)

* Take the idle current from the transient, because a failed operating point would hide in it.
.meas tran ready_at when v(ready)={vddl / 2} rise=1

.control
tran 0.1n 310n
meas tran supply_down avg i(vdd33) from=5n to=28n
meas tran supply_active avg i(vdd33) from=230n to=310n
meas tran supply_volts avg v(vdd33) from=230n to=310n
let i_down_ua = -1e6 * supply_down
let p_active_mw = -1e3 * supply_volts * supply_active
print i_down_ua p_active_mw
.endc
.end
