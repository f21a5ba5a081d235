* listen_cancel  --  noise cancellation of kerf_lna in listen mode
* ============================================================================
* listen_cancel.sp  --  residue of M1's drain noise at rfout, listen mode
* ============================================================================

.include benches/board.inc

* listen mode
VLP   lp    0     {vdd}

.include benches/cancel.inc
