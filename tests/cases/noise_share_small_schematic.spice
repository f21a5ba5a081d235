* ============================================================================
* noise_share_small_schematic.spice  --  matching stage as drawn
* ============================================================================

.subckt amp x y vdd vss
XM1   y     x     vss   vss  sg13_lv_nmos w=10u l=0.13u ng=2
XRF   y     x     vss   rsil w=1u l=35.2u
.ends amp
