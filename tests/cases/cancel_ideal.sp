* cancel_ideal  --  cancel bench body on an ideal noise-cancelling stage
* ============================================================================
* cancel_ideal.sp  --  known answer: residue 0 at gm2/gm3 = 1 + R_F/RS
* ============================================================================

* RS 50 ohm, R_F 250 ohm, gm1 20 mS, gm3 10 mS, so the ratio that cancels is 6
.param ratio = 6

.subckt ideal_core x rfout
RF    y     x     250
GM1   y     0     x     0     20m
GM2   rfout 0     x     0     {ratio*10m}
GM3   0     rfout y     rfout 10m
.ends ideal_core

.subckt kerf_lna rfin rfout pd fs lp vdd vss
XCORE rfin  rfout ideal_core
.ends kerf_lna

* board without block or pad, so X sees RS alone
XDUT  rfin  rfout pd  fs  lp  vdd  0  kerf_lna
VBLK  src   rfin  0
RLOAD rfout 0     2k
CLOAD rfout 0     250f
VLP   lp    0     0

.include benches/cancel.inc
.end
