* two-finger pair and a tail, written for the finger merge tests
.subckt pair vdd vss a b out tail
X0 out a tail vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.57p ps=3.38u w=1u l=0.13u pre_layout=0
X1 tail a out vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 out b tail vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.18u pre_layout=0
X3 vdd out vss rppd l=3.4u w=1u b=0
Cw0 out vss 1.5e-15
.ends pair
