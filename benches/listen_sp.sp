* listen_sp  --  two-port stability factor of kerf_lna in listen mode
* ============================================================================
* listen_sp.sp  --  Rollett K from S-parameters, 10 MHz to 10 GHz, listen mode
* ============================================================================

* listen mode
VLP   lp    0     {vdd}

.include benches/sp.inc
