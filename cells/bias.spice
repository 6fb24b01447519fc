* Kalvar bias cell
.subckt bias vcc vdd vss pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp
* The cell draws nothing from vcc, the port only follows the top-level wiring.

* form the delta-Vbe core, 4 against 32 emitters
Xq1_1 core_base core_base vss vss npn13G2 Nx=1
Xq1_2 core_base core_base vss vss npn13G2 Nx=1
Xq1_3 core_base core_base vss vss npn13G2 Nx=1
Xq1_4 core_base core_base vss vss npn13G2 Nx=1
Xq2_01 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_02 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_03 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_04 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_05 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_06 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_07 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_08 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_09 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_10 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_11 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_12 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_13 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_14 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_15 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_16 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_17 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_18 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_19 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_20 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_21 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_22 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_23 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_24 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_25 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_26 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_27 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_28 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_29 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_30 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_31 core_collector core_base core_emitter vss npn13G2 Nx=1
Xq2_32 core_collector core_base core_emitter vss npn13G2 Nx=1
Xrptat core_emitter vss vss rppd w=6u l=4u b=0   ; about 300 uA from VT ln 8

* mirror the core, reference drain near the outputs
* Vcore_probe carries no current at DC; the loop bench injects through it.
Vcore_probe mirror_gate core_collector 0
Xmp1 core_base mirror_gate vdd vdd sg13_lv_pmos w=187.5u l=0.5u ng=15 as=63.8p ad=63.8p ps=376u pd=376u   ; 300 uA, sets wake speed
Xmp2 cascode_top mirror_gate vdd vdd sg13_lv_pmos w=187.5u l=0.5u ng=15 as=63.8p ad=63.8p ps=376u pd=376u   ; matches Xmp1
Xmc core_collector cascode_gate cascode_top vdd sg13_lv_pmos w=90u l=0.2u ng=9 as=30.6p ad=30.6p ps=181u pd=181u   ; short, little gate charge
Xqc cascode_gate core_base vss vss npn13G2 Nx=1   ; 75 uA bias for Xmvc
Xmvc cascode_gate cascode_gate cascode_supply vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u   ; Xmp2 drain near vdd - 0.24 V

* start on zero core current
* start_sense stays high in power-down and pdb_int gates the kick, so the release pulls the mirror gate at once.
Xqs start_sense core_base vss vss npn13G2 Nx=1   ; outpulls Xmpu many times over
Xmpu start_sense vss vdd vdd sg13_lv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=2u pd=2u   ; weak pull-up
Xmst mirror_gate start_sense start_tail vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.7u pd=6.7u   ; ends the core slew near 5 ns at slow_hot
Xmsw start_tail pdb_int vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u   ; keeps the kick strong

* cut every branch in power-down
* cascode_gate is grounded in power-down so Xmc conducts at release before Xqc has current.
Xmoff_gate mirror_gate pdb_int vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u   ; lifts 4.5 pF of output gates within about 1 ns, so no output feeds its clamped load for long
Xmoff_base core_base pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; no load in power-down
Xmon_cascode cascode_supply pd_int vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u   ; small drop at 75 uA
Xmoff_cascode cascode_gate pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; no load in power-down

* regulate Vbe/R across Xrvbe for the ladder
Xmvbe_bias vbe_collector mirror_gate vdd vdd sg13_lv_pmos w=125u l=0.5u ng=10 as=42.5p ad=42.5p ps=252u pd=252u   ; 200 uA, keeps Xqv on at -20 C
Xqv_1 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1   ; low density keeps vbe_node low
Xqv_2 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_3 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_4 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_5 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_6 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_7 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xqv_8 vbe_collector vbe_node vbe_emitter vss npn13G2 Nx=1
Xmvbe_diode vbe_collector vbe_collector vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u   ; takes what Xqv leaves of Xmvbe_bias
* Vvbe_probe carries no current at DC; the loop bench injects through it.
Vvbe_probe vbe_drive vbe_collector 0
Xmvbe_drive vbe_gate vbe_drive vss vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
Xmvbe_load vbe_gate vbe_gate vdd vdd sg13_lv_pmos w=120u l=0.25u ng=12 as=40.8p ad=40.8p ps=242u pd=242u   ; 6 times Xmvbe, puts the vbe_gate pole above 300 MHz
Xmvbe vbe_node vbe_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u   ; 40 um2 for the ladder match, low Vdsat for slow_cold
Xrvbe vbe_node vbe_emitter vss rppd w=0.5u l=83.4u b=0   ; 17 uA, Vbe across it
Xrvbe_emitter vbe_emitter vss vss rppd w=4u l=5.5u b=0   ; degenerates Xqv, loop gain near 18
Xrvbe_zero vbe_node vbe_zero vss rppd w=1u l=12u b=0   ; zero near the vbe_gate pole
Xcvbe vbe_zero vss cap_cmim w=10u l=10u   ; dominant pole

* kick the Vbe/R loop until vbe_node nears its level
* Without the kick vbe_node slews at about 1.5 times its final current and the ladder wakes in 15 to 30 ns.
Xmvbe_pullup vbe_sense vss vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; weak pull-up, twice the first size for a sharper release
Xmvbe_sense vbe_sense vbe_node vss vss sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; lets go near 0.65 V at slow_cold
Xmvbe_kick vbe_gate vbe_sense vbe_kick_tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xmvbe_kick_enable vbe_kick_tail pdb_int vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* cut the Vbe/R loop in power-down
Xmoff_vbe vbe_gate pdb_int vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xmoff_collector vbe_collector pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* copy to the outputs
Xmvga iref_vga mirror_gate vdd vdd sg13_lv_pmos w=226u l=0.5u ng=20 as=76.8p ad=76.8p ps=453u pd=453u   ; 0.4 mA
Xmpa iref_pa mirror_gate vdd vdd sg13_lv_pmos w=286u l=0.5u ng=24 as=97.2p ad=97.2p ps=573u pd=573u   ; 0.5 mA
Xmdet iref_det mirror_gate vdd vdd sg13_lv_pmos w=27.9u l=0.5u ng=2 as=9.49p ad=9.49p ps=56.5u pd=56.5u   ; 50 uA
Xmcmp iref_cmp mirror_gate vdd vdd sg13_lv_pmos w=27.9u l=0.5u ng=2 as=9.49p ad=9.49p ps=56.5u pd=56.5u   ; 50 uA
Xmlad_vbe iref_lad vbe_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=82.7u pd=82.7u   ; matches Xmvbe, drain level alike
Xmlad_ptat iref_lad mirror_gate vdd vdd sg13_lv_pmos w=9.3u l=4.33u as=3.16p ad=3.16p ps=19.3u pd=19.3u   ; 2.8 uA delta-Vbe share sets -0.1 mV/K

* add wire loads
Xw_gate mirror_gate vss cparasitic c=20f
Xw_vga iref_vga vss cparasitic c=20f
Xw_pa iref_pa vss cparasitic c=20f
Xw_det iref_det vss cparasitic c=20f
Xw_lad iref_lad vss cparasitic c=20f
Xw_cmp iref_cmp vss cparasitic c=20f
Xw_vbe_gate vbe_gate vss cparasitic c=10f

.ends bias
