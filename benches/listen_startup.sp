* listen_startup  --  bias start-up of kerf_lna in listen mode, slow ramp and zero-current state
* ============================================================================
* listen_startup.sp  --  supply ramp and zero-current start, listen mode
* ============================================================================

* listen mode in both copies
* Each select follows its copy's own supply, so the ramped copy never sees lp
* above its rail.
VLP   lp    vdd   0
VLPZ  lpz   vddz  0

.include benches/startup.inc
