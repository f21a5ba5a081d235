* listen_noise  --  noise figure of kerf_lna in listen mode
* ============================================================================
* listen_noise.sp  --  noise figure from .noise, referred to 290 K, listen mode
* ============================================================================

.include benches/board.inc

* listen mode
VLP   lp    0     {vdd}

.include benches/noise.inc
