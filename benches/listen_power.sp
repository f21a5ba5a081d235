* listen_power  --  supply power of kerf_lna in listen mode
* ============================================================================
* listen_power.sp  --  supply power in listen mode
* ============================================================================

.include benches/board.inc

* listen mode
VLP   lp    0     {vdd}

.include benches/power.inc
