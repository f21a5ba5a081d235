* ============================================================================
* lna_match.spice  --  shunt-feedback matching stage
* ============================================================================

.subckt lna_match x y vbp vdd vss

* input device
* gm1 near 19 mS at 1.6 mA sets Zin near 50 ohm; 5 um fingers
XM1   y    x    vss  vss  sg13_lv_nmos w=130u l=0.13u ng=26

* feedback resistor
* 250 ohm, five times RS; carries no DC, so 1 um is wide enough
XRF   y    x    vss  rsil w=1u l=35.2u

* current-source load
* 100 ohm in the source holds gm4 near 0.3 gm1 and leaves M4 0.39 V at ss_cold
XM4   y    vbp  s4   vdd  sg13_lv_pmos w=120u l=0.13u ng=24
XR4   vdd  s4   vss  rsil w=5u l=70u

* estimated wire loads
CWX   x    vss  40f
CWY   y    vss  40f
CWS4  s4   vss  20f

.ends lna_match
