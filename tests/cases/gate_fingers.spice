* ============================================================================
* gate_fingers.spice  --  two fingers of one device, written as an extraction
* ============================================================================

* The gate wires are silent, so that only the patched gate resistors make
* noise in tests/cases/gate_stand_in.sp.
.subckt stage in out vss
Rw1   in      in__w1  0.001 noisy=0
Rw2   in__w1  in__w2  0.001 noisy=0
X1    out     in__w1  vss   vss  sg13_lv_nmos w=5u l=0.13u
X2    out     in__w2  vss   vss  sg13_lv_nmos w=5u l=0.13u
.ends stage
