* ============================================================================
* power.inc  --  supply power in operation, either mode
* ============================================================================

* quiet 50 ohm source
RS    port  src   50
VIN   port  0     0

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0


.control
tran 1n 400n
let supply_power = -i(vdd)*v(vdd)
meas tran power_w avg supply_power from=200n to=400n
let power_mw = power_w*1e3
print power_mw
.endc
