* pdcurrent  --  supply current of kerf_lna in power-down
* ============================================================================
* pdcurrent.sp  --  power-down supply current
* ============================================================================

.include benches/board.inc

* quiet 50 ohm source
RS    port  src   50
VIN   port  0     0

* power-down, as the sequencer holds it
VPD   pd    0     {vdd}
VFS   fs    0     {vdd}
VLP   lp    0     0

.control
tran 2n 3u
meas tran idd_a avg i(vdd) from=2u to=3u
let idd_ua = -idd_a*1e6
print idd_ua
.endc
