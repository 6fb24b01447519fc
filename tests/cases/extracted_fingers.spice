* comp, extracted by Magic
.subckt pair in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=1.2p pd=5u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
C0 in out 0.3f
C1 in vss 2f
C2 out vdd 0.8f
C3 out vss 1f
.ends pair
