* ac  --  gain, input match and Cx of kerf_lna
* ============================================================================
* ac.sp  --  small-signal gain, S11 and input capacitance
* ============================================================================

.include benches/board.inc

* full mode
VLP   lp    0     0

.include benches/ac.inc
