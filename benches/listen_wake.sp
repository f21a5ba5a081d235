* listen_wake  --  whole kerf-lna waking from power-down into listen mode
* ============================================================================
* listen_wake.sp  --  power-down release with a tone, sequencer in d_cosim, listen mode
* ============================================================================

* listen mode, in the macro and its enabled copy
VLP   lp    0     {vdd}

.include benches/wake.inc
