* Kalvar bias cell
.subckt bias vcc vdd vss pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp
* The cell draws nothing from vcc, the port only follows the top-level wiring.

* form the delta-Vbe core, 4 against 32 emitters
Xq1_1 core_base core_base vss vss npn13G2 Nx=1
Xq1_2 core_base core_base vss vss npn13G2 Nx=1
Xq1_3 core_base core_base vss vss npn13G2 Nx=1
Xq1_4 core_base core_base vss vss npn13G2 Nx=1
Xq2_01 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_02 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_03 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_04 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_05 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_06 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_07 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_08 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_09 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_10 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_11 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_12 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_13 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_14 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_15 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_16 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_17 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_18 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_19 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_20 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_21 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_22 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_23 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_24 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_25 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_26 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_27 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_28 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_29 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_30 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_31 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xq2_32 mirror_gate core_base core_emitter vss npn13G2 Nx=1
Xrptat core_emitter vss vss rppd w=6u l=4u b=0   ; about 300 uA from VT ln 8

* mirror the core, reference drain near the outputs
Xmp1 core_base mirror_gate vdd vdd sg13_lv_pmos w=187.5u l=0.5u ng=15 as=63.8p ad=63.8p ps=376u pd=376u   ; 300 uA, sets wake speed
Xmp2 cascode_top mirror_gate vdd vdd sg13_lv_pmos w=187.5u l=0.5u ng=15 as=63.8p ad=63.8p ps=376u pd=376u   ; matches Xmp1
Xmc mirror_gate cascode_gate cascode_top vdd sg13_lv_pmos w=90u l=0.2u ng=9 as=30.6p ad=30.6p ps=181u pd=181u   ; short, little gate charge
Xqc cascode_gate core_base vss vss npn13G2 Nx=1   ; 75 uA bias for Xmvc
Xmvc cascode_gate cascode_gate cascode_supply vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u   ; Xmp2 drain near vdd - 0.24 V

* start on zero core current
* start_sense stays high in power-down and pdb_int gates the kick, so the release pulls the mirror gate at once.
Xqs start_sense core_base vss vss npn13G2 Nx=1   ; outpulls Xmpu many times over
Xmpu start_sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=2u pd=2u   ; weak pull-up
Xmst mirror_gate start_sense start_tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u   ; strong kick for wake
Xmsw start_tail pdb_int vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u   ; keeps the kick strong
Xmst_ladder ladder_gate start_sense ladder_tail vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; gentle, the ladder gate is small
Xmsw_ladder ladder_tail pdb_int vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u   ; minimum size

* cut every branch in power-down
* cascode_gate is grounded in power-down so Xmc conducts at release before Xqc has current.
Xmoff_gate mirror_gate pdb_int vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u   ; shuts every output
Xmoff_base core_base pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; no load in power-down
Xmon_cascode cascode_supply pd_int vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; small drop at 75 uA
Xmoff_cascode cascode_gate pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; no load in power-down

* sum Vbe/R and some delta-Vbe/R for the ladder
Xmctat ctat_node mirror_gate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=2 as=7.14p ad=7.14p ps=42.7u pd=42.7u   ; 33 uA, twice Vbe/R
Xqx ctat_node ctat_node vss vss npn13G2 Nx=1   ; takes the rest, about 17 uA
Xrctat ctat_node vss vss rppd w=0.5u l=88.7u b=0   ; Vbe/R near 16 uA
Xqy ladder_sum ctat_node vss vss npn13G2 Nx=1   ; subtracts the Xqx current
Xmsum ladder_sum mirror_gate vdd vdd sg13_lv_pmos w=22.5u l=0.5u ng=2 as=7.65p ad=7.65p ps=45.7u pd=45.7u   ; sets the delta-Vbe share
Xqn ladder_sum ladder_sum vss vss npn13G2 Nx=1   ; carries the 20 uA sum
Xqm ladder_gate ladder_sum vss vss npn13G2 Nx=1   ; copies it 1:1
Xmlad_ref ladder_top ladder_gate vdd vdd sg13_lv_pmos w=12.5u l=0.5u as=4.25p ad=4.25p ps=25.7u pd=25.7u   ; matches Xmlad
Xmlad_cas ladder_gate cascode_gate ladder_top vdd sg13_lv_pmos w=12.5u l=0.5u as=4.25p ad=4.25p ps=25.7u pd=25.7u   ; same drain level as Xmp2

* copy to the outputs
Xmvga iref_vga mirror_gate vdd vdd sg13_lv_pmos w=226u l=0.5u ng=20 as=76.8p ad=76.8p ps=453u pd=453u   ; 0.4 mA
Xmpa iref_pa mirror_gate vdd vdd sg13_lv_pmos w=286u l=0.5u ng=24 as=97.2p ad=97.2p ps=573u pd=573u   ; 0.5 mA
Xmdet iref_det mirror_gate vdd vdd sg13_lv_pmos w=27.9u l=0.5u ng=2 as=9.49p ad=9.49p ps=56.5u pd=56.5u   ; 50 uA
Xmcmp iref_cmp mirror_gate vdd vdd sg13_lv_pmos w=27.9u l=0.5u ng=2 as=9.49p ad=9.49p ps=56.5u pd=56.5u   ; 50 uA
Xmlad iref_lad ladder_gate vdd vdd sg13_lv_pmos w=12.5u l=0.5u as=4.25p ad=4.25p ps=25.7u pd=25.7u   ; 20 uA

* add wire loads
Xw_gate mirror_gate vss cparasitic c=20f
Xw_vga iref_vga vss cparasitic c=20f
Xw_pa iref_pa vss cparasitic c=20f
Xw_det iref_det vss cparasitic c=20f
Xw_lad iref_lad vss cparasitic c=20f
Xw_cmp iref_cmp vss cparasitic c=20f

.ends bias
