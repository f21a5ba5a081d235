* cancel_ideal_off  --  cancel bench body, ratio off by a factor of 2
* ============================================================================
* cancel_ideal_off.sp  --  known answer: residue 3/7 at gm2/gm3 = 3
* ============================================================================

.include tests/cases/cancel_ideal.sp
.param ratio = 3
