* power  --  supply power of kerf_lna, amplifier on
* ============================================================================
* power.sp  --  supply power in operation
* ============================================================================

.include benches/board.inc

* full mode
VLP   lp    0     0

.include benches/power.inc
