* startup  --  bias start-up of kerf_lna, slow ramp and zero-current state
* ============================================================================
* startup.sp  --  supply ramp and zero-current start, power-down low
* ============================================================================

* full mode in both copies
VLP   lp    0     0
VLPZ  lpz   0     0

.include benches/startup.inc
