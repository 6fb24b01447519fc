* Kalvar envelope comparator
.subckt comp v_det v_trip v_rel cmp vdd vss iref_cmp pdb_int

* Invert the enable
Xmenn pd_loc pdb_int vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmenp pd_loc pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirror iref_cmp to the tail
Xmbias iref_cmp iref_cmp vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; 50 uA near 0.55 V
Xmtailn tail_p iref_cmp vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 25 uA
Xmtailp tail_p tail_p vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
Xmtail tail tail_p vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u  ; 100 uA, wide for slow_cold headroom

* Compare v_det with the selected tap
Xmin_ref left ref tail tail sg13_lv_pmos w=52u l=0.5u ng=8 as=17.68p ad=17.68p ps=109.4u pd=109.4u  ; 26 um2 for offset
Xmin_det right v_det tail tail sg13_lv_pmos w=52u l=0.5u ng=8 as=17.68p ad=17.68p ps=109.4u pd=109.4u  ; 26 um2 for offset
Xmloadl left left vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; low Vgs keeps the pair saturated
Xmloadr right right vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Fold both sides onto the output
Xmcopyl up_p left vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; current gain 2
Xmcopyr out right vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
Xmupd up_p up_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmup out up_p vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* Turn the output current into a voltage
Xmhead tia_vdd pd_loc vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmtian tia out vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmtiap tia out tia_vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtia tia out vss rppd w=0.5u l=23.3u  ; 12 k, holds out near threshold so the edge starts early

* Buffer to logic levels
Xmi2n buf tia vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmi2p buf tia vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmi3n cmpb buf vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmi3p cmpb buf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Drive cmp, held low when disabled
Xmon1 cmp cmpb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmon2 cmp pd_loc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmop1 cmp_mid pd_loc vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmop2 cmp cmpb cmp_mid vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Switch the threshold from v_trip to v_rel once tripped
Xmstrip v_trip cmpb ref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; taps sit low, NMOS passes them
Xmsrel v_rel cmp ref vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Disable the bias and the transimpedance stage
Xmoff_bias iref_cmp pd_loc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmoff_tail tail_p pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmoff_up up_p pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmoff_tia tia pd_loc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp
