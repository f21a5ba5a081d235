* wake  --  whole kerf-lna waking from power-down under lna_wake
* ============================================================================
* wake.sp  --  power-down release with a tone, sequencer in d_cosim
* ============================================================================

* full mode, in the macro and its enabled copy
VLP   lp    0     0

.include benches/wake.inc
