* startup  --  bias start-up of kerf_lna on a slow supply ramp
* ============================================================================
* startup.sp  --  supply ramp from 0 V, power-down low
* ============================================================================

.include cells/kerf_lna.spice

* 20 us supply ramp
VDD   vdd   0     pwl(0 0 20u {vdd})
XDUT  rfin  rfout pd  fs  vdd  0  kerf_lna

* board
RS    port  src   50
VIN   port  0     0
CBLK  src   rfin  100p
CPAD  rfin  0     200f
RLOAD rfout 0     2k
CLOAD rfout 0     250f

* control inputs held low from the start
VPD   pd    0     0
VFS   fs    0     0


.control
tran 20n 24u
meas tran idd_a avg i(vdd) from=22u to=24u
meas tran rfout_v avg v(rfout) from=22u to=24u
let idd_ma = -idd_a*1e3
print idd_ma
.endc
