* listen_probe  --  device operating point and noise shares of kerf_lna in listen mode
* ============================================================================
* listen_probe.sp  --  device figures by schematic name, listen mode
* ============================================================================

* listen mode
VLP   lp    0     {vdd}

.include benches/probe.inc
