* cancel  --  noise cancellation of kerf_lna
* ============================================================================
* cancel.sp  --  residue of M1's drain noise at rfout
* ============================================================================

.include benches/board.inc

* full mode
VLP   lp    0     0

.include benches/cancel.inc
