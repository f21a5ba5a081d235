* ============================================================================
* lna_match.spice  --  shunt-feedback matching stage
* ============================================================================

.subckt lna_match x y vbp vbpr vdd vss

* input device
* gm1 near 22 mS at 1.8 mA sets Zin near 45 ohm, so ss_hot stays matched
* width rather than current raises gm1, because M4's drop has no headroom left
* at 1.08 V and 85 C; 5 um fingers
XM1   y    x    vss  vss  sg13_lv_nmos w=150u l=0.13u ng=30

* feedback resistor
* 250 ohm, five times RS; carries no DC, so 1 um is wide enough
XRF   y    x    vss  rsil w=1u l=35.2u

* current-source load
* 100 ohm in the source holds gm4 near 0.3 gm1
XM4   y    vbp  s4   vdd  sg13_lv_pmos w=120u l=0.13u ng=24
XR4   vdd  s4   vss  rsil w=5u l=70u

* M4 replica at 1/20, fed from the bias
* In the core, so that R4R's vdd end is R4's own. A few mV between the two
* move M1's current by a few percent.
XM4R  vbpr vbpr s4r  vdd  sg13_lv_pmos w=6u  l=0.13u ng=2
XR4R  vdd  s4r  vss  rsil w=0.5u l=140u

* vbp filter
* the replica noise is mirrored 20 times into Y, where cancellation is incomplete at 960 MHz
* 5 pF with its plate joined to M4's gate bar on the top metal, returned to
* vdd as M4's source is
XRF4  vbpr vbp  vss  rsil w=0.5u l=140u
XCF4  vbp  vdd  cap_cmim w=43.13u l=78u

.ends lna_match
