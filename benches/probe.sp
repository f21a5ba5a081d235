* probe  --  device operating point and noise shares of kerf_lna
* ============================================================================
* probe.sp  --  device figures by schematic name, run with --schematic
* ============================================================================

* full mode
VLP   lp    0     0

.include benches/probe.inc
