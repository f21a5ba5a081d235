* net_ladder  --  wire network with known resistances
* a: 1 ohm then 2 ohm in series from the pin to one gate, and a second gate
* behind two 2 ohm wires in parallel; b: a net with a gap
.subckt ladder a b vss
X1 vss a__n1t0 vss vss sg13_lv_nmos w=1u l=0.13u
X2 vss a__n2t0 vss vss sg13_lv_nmos w=1u l=0.13u
X3 vss b__n1t0 vss vss sg13_lv_nmos w=1u l=0.13u
X4 a__n3t0 b__n9t0 cap_cmim w=5u l=5u
Rw0 a a__n0 1.0
Rw1 a__n0 a__n1t0 2.0
Rw2 a a__n2t0 2.0
Rw3 a a__n2t0 2.0
Rw4 a a__n3t0 0.5
Rw5 b b__n8 1.0
.ends
