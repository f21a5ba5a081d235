* ============================================================================
* startup.inc  --  supply ramp and zero-current start, power-down low, either mode
* ============================================================================

.include cells/kerf_lna.spice

* control inputs held low from the start
VPD   pd    0     0
VFS   fs    0     0

* ----------------------------------------------------------------------------
* Slow supply ramp
* ----------------------------------------------------------------------------

* 20 us supply ramp
VDD   vdd   0     pwl(0 0 20u {vdd})
XDUT  rfin  rfout pd    fs    lp    vdd   0     kerf_lna

* board
RS    port  src   50
VIN   port  0     0
CBLK  src   rfin  100p
CPAD  rfin  0     200f
RLOAD rfout 0     2k
CLOAD rfout 0     250f

* ----------------------------------------------------------------------------
* Zero-current state, supply up
* ----------------------------------------------------------------------------

VDDZ  vddz  0     {vdd}
XZERO rfinz rfoutz pd   fs    lpz   vddz  0     kerf_lna

* board
RSZ   portz srcz  50
VINZ  portz 0     0
CBLKZ srcz  rfinz 100p
CPADZ rfinz 0     200f
RLDZ  rfoutz 0    2k
CLDZ  rfoutz 0    250f

* beta multiplier off
* No uic: the nodes are held only in the operating point and let go at t = 0.
* Under uic every other node starts at 0 V, and the first step kicks the loop on.
.ic v(xzero.xbias.nb)=0 v(xzero.xbias.pb)={vdd}

.control
tran 20n 24u
meas tran idd_ramp_a avg i(vdd)  from=22u to=24u
meas tran idd_zero_a avg i(vddz) from=22u to=24u
meas tran rfout_v    avg v(rfout) from=22u to=24u

* start-up sense, which must let go once the loop runs
meas tran st_ramp_v  avg v(xdut.xbias.st)  from=22u to=24u
meas tran st_zero_v  avg v(xzero.xbias.st) from=22u to=24u

* loop state at t = 0 in the zero-current copy
let nb_start_v = v(xzero.xbias.nb)[0]
let pb_start_v = v(xzero.xbias.pb)[0]
print nb_start_v pb_start_v

* idd_ma is the lesser of the two
let idd_ramp_ma = -idd_ramp_a*1e3
let idd_zero_ma = -idd_zero_a*1e3
let idd_ma = idd_ramp_ma
if idd_zero_ma < idd_ramp_ma
  let idd_ma = idd_zero_ma
end
print idd_ramp_ma idd_zero_ma idd_ma
.endc
