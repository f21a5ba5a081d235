* ============================================================================
* gate_fingers_schematic.spice  --  the device of gate_fingers.spice as drawn
* ============================================================================

.subckt stage in out vss
XM1   out   in    vss   vss  sg13_lv_nmos w=10u l=0.13u ng=2
.ends stage
