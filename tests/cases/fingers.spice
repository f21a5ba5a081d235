* three fingers of one NMOS, drawn alternately, one PMOS and wiring
.subckt pair a b c vdd vss
X0 a g c vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.13u pre_layout=0
X1 c g a vss sg13_lv_nmos ad=3p pd=15u as=4p ps=20u w=5u l=0.13u pre_layout=0
X2 a g c vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u
+ w=5u l=0.13u pre_layout=0
X3 b g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X4 a b vss rsil l=10u w=1u
C0 a vss 2.5f
.ends
