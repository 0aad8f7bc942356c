* three unit fingers, one reversed, a shorted dummy and split wiring
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=0.5u l=1u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.5n ps=3m w=0.5u l=1u pre_layout=0
X5 a vss b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0
X6 a b vss cap_cmim l=10u w=10u
Cw0 a vss 1f
Cw1 vss a 2.5f
Cw2 b b 3f
.ends cell
