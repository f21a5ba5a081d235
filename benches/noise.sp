* noise  --  noise figure of kerf_lna
* ============================================================================
* noise.sp  --  noise figure from .noise, referred to 290 K
* ============================================================================

.include benches/board.inc

* full mode
VLP   lp    0     0

.include benches/noise.inc
