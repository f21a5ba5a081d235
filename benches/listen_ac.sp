* listen_ac  --  gain, input match and Cx of kerf_lna in listen mode
* ============================================================================
* listen_ac.sp  --  small-signal gain, S11 and input capacitance, listen mode
* ============================================================================

.include benches/board.inc

* listen mode
VLP   lp    0     {vdd}

.include benches/ac.inc
