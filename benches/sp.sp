* sp  --  two-port stability factor of kerf_lna
* ============================================================================
* sp.sp  --  Rollett K from S-parameters, 10 MHz to 10 GHz
* ============================================================================

* full mode
VLP   lp    0     0

.include benches/sp.inc
