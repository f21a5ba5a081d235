* ============================================================================
* noise_share_small.spice  --  matching stage written as an extraction
* ============================================================================

* M1 in two fingers drawn in turn, R_F as one device, two wires on y
.subckt amp x y vdd vss
Rw1   y       y__w1   2.0
Rw2   y__w1   y__w2   3.0
X1    y__w2   x       vss__w1  vss  sg13_lv_nmos w=5u l=0.13u
X2    vss__w2 x       y__w1    vss  sg13_lv_nmos w=5u l=0.13u
X3    y__w2   x       vss      rsil w=1u l=35.2u
.ends amp
