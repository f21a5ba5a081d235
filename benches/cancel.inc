* ============================================================================
* cancel.inc  --  residue of M1's drain noise at rfout, either mode
* ============================================================================

* 50 ohm source
RS    port  src   50
VIN   port  0     dc 0 ac 1

* amplifier enabled
VPD   pd    0     0
VFS   fs    0     0

* test current into y, standing for M1's drain noise
* its DC stays at 0 to leave the operating point alone
ITEST 0     xdut.xcore.y  dc 0 ac 1m

.control
* signal run, test current off
alter @itest[acmag] = 0
ac lin 12 300meg 960meg
let av = v(rfout)/v(rfin)
set signal = $curplot

* test-current run, source off
alter @itest[acmag] = 1m
alter @vin[acmag] = 0
ac lin 12 300meg 960meg

* output residue referred to X, over the current's own share at X
* zero when gm2/gm3 = 1 + R_F/RS
let cancel = mag(v(rfout)/(v(rfin)*{$signal}.av))
meas ac cancel_300 find cancel at=300meg
meas ac cancel_960 find cancel at=960meg
.endc
