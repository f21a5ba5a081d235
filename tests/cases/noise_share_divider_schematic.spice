* ============================================================================
* noise_share_divider_schematic.spice  --  divider as drawn in the schematic
* ============================================================================

.subckt divider in out vss
XR1   in    out   res r=170
XR2   out   vss   res r=240
.ends divider
