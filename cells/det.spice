* Kalvar envelope detector
.subckt det rf_out v_det v_trip v_rel vcc vdd vss iref_det iref_lad pd_int force_en sel0 sel1 sel2 sel3

* Mirror iref_det
Xmdiode iref_det iref_det vss vss sg13_lv_nmos w=20u l=1u ng=5 as=6.8p ad=6.8p ps=42.72u pd=42.72u  ; small gate area, so iref_det settles within 5 ns of the bias
Xmdpd iref_det pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sink the followers
Xmsense v_det sink_gate vss vss sg13_lv_nmos w=20u l=1u ng=5 as=6.8p ad=6.8p ps=42.72u pd=42.72u  ; sets the hold slew
Xmrep rep_e iref_det vss vss sg13_lv_nmos w=28.8u l=1u ng=7 as=9.79p ad=9.79p ps=62.4u pd=62.4u  ; 1.44x, not 1.4x, because the sinks run at half the diode Vds

* Gate the sense sink in test mode
Xmpass sink_gate force_b iref_det vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmsoff sink_gate force_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Source the base reference
Xmrefn ref_p iref_det vss vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u  ; 80 uA, charges the bases within 10 ns
Xmrefp ref_p ref_p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u
Xmrefo vb_ref ref_p vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u  ; low Vsd for slow_cold headroom
Xqref1 vb_ref vb_ref ref_e vss npn13G2 Nx=1  ; four at 20 uA
Xqref2 vb_ref vb_ref ref_e vss npn13G2 Nx=1
Xqref3 vb_ref vb_ref ref_e vss npn13G2 Nx=1
Xqref4 vb_ref vb_ref ref_e vss npn13G2 Nx=1
Xrref ref_e vss vss rppd w=1u l=7.2u  ; 1.9 k, lifts the emitters to 0.15 V so the sinks saturate at slow_cold

* Kick the base reference at the pd edge
* The falling pd edge steps vb_ref most of the way up through Xcref before iref_det
* arrives, and the reference diodes clamp any excess.
Xmpdbn pd_b pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpdbp pd_b pd_int vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; drives Xcref within 0.5 ns
Xcref vb_ref pd_b cap_cmim w=14u l=14u  ; 0.3 pF, larger kicks slow the mirror's finish

* Feed the follower bases
* The feeds are transmission gates because a lone PMOS barely conducts while vb_ref
* rises through its threshold after power-down, which held the bases low for 50 ns.
Xmsfeed vb_ref force_en sense_feed vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmsfeedn vb_ref force_b sense_feed vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmrfeed vb_ref vss rep_feed vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matches the sense feed
Xmrfeedn vb_ref vdd rep_feed vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrsfeed sense_feed sense_b vss rppd w=0.5u l=19.4u  ; 10 k, blocks RF from the reference
Xrrfeed rep_feed rep_b vss rppd w=0.5u l=19.4u

* Couple rf_out into the sense base
* Xccouple is set on the extracted block, whose wiring on sense_b takes the place of a
* divider capacitor. This schematic has none, so it reads about 13 mV high at 0 dBm.
Xccouple rf_out sense_b cap_cmim w=5.44u l=5.44u  ; 46 fF against the bases and about 11 fF of drawn wiring
Xcrepb rep_b vss cap_cmim w=5u l=5u  ; same drawn base load as the sense side, whose wiring is 8 fF less

* Pull the bases low
Xrspull sense_b sense_pull vss rppd w=0.5u l=9.6u  ; 5 k, keeps RF peaks off the switch drains
Xcspull sense_pull vss cap_cmim w=3.6u l=3.6u  ; 20 fF, with 5 k filters the carrier
Xmspd sense_pull pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmsforce sense_pull force_en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrrpull rep_b rep_pull vss rppd w=0.5u l=9.6u
Xcrpull rep_pull vss cap_cmim w=3.6u l=3.6u
Xmrpd rep_pull pd_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Follow the sense base, eight instances for matching
Xqs1 vcc sense_b v_det vss npn13G2 Nx=1  ; one of eight, matches the replica
Xqs2 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs3 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs4 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs5 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs6 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs7 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xqs8 vcc sense_b v_det vss npn13G2 Nx=1  ; matches Xqs1
Xchs v_det vss cap_cmim w=10u l=10u  ; 150 fF hold

* Copy the follower without RF
Xqr1 vcc rep_b rep_e vss npn13G2 Nx=1  ; one of eight, matches the sense side
Xqr2 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr3 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr4 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr5 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr6 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr7 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xqr8 vcc rep_b rep_e vss npn13G2 Nx=1  ; matches Xqr1
Xchr rep_e vss cap_cmim w=10u l=10u  ; same hold as the sense side

* Space the ladder taps by the detector law
Xrl00 rep_e t0 vss rppd w=4u l=42.03u  ; 2.7 k, -3.75 dBm tap
Xrl01 t0 t1 vss rppd w=4u l=3.48u  ; -3.25 dBm test tap
Xrl02 t1 t2 vss rppd w=4u l=3.7u  ; -2.75 dBm test tap
Xrl03 t2 t3 vss rppd w=4u l=3.96u  ; -2.25 dBm test tap
Xrl04 t3 t4 vss rppd w=4u l=4.26u  ; -1.75 dBm test tap
Xrl05 t4 t5 vss rppd w=4u l=4.58u  ; -1.25 dBm test tap
Xrl06 t5 v_rel vss rppd w=4u l=2.28u  ; -1 dBm release
Xrl07 v_rel t6 vss rppd w=4u l=2.37u  ; -0.75 dBm test tap
Xrl08 t6 t7 vss rppd w=4u l=5.29u  ; -0.25 dBm test tap
Xrl09 t7 v_trip vss rppd w=4u l=2.65u  ; 0 dBm trip
Xrl10 v_trip t8 vss rppd w=4u l=2.75u  ; +0.25 dBm test tap
Xrl11 t8 t9 vss rppd w=4u l=5.95u  ; +0.75 dBm test tap
Xrl12 t9 t10 vss rppd w=4u l=6.6u  ; +1.25 dBm test tap
Xrl13 t10 t11 vss rppd w=4u l=6.94u  ; +1.75 dBm test tap
Xrl14 t11 t12 vss rppd w=4u l=7.41u  ; +2.25 dBm test tap
Xrl15 t12 t13 vss rppd w=4u l=7.9u  ; +2.75 dBm test tap
Xrl16 t13 t14 vss rppd w=4u l=8.43u  ; +3.25 dBm test tap
Xrl17 t14 t15 vss rppd w=4u l=8.98u  ; +3.75 dBm test tap
Xrl18 t15 iref_lad vss rppd w=1u l=60u  ; 15.5 k, lifts the ladder top near 0.6 V

* Hold the threshold taps against comparator kickback
* The tap capacitors return to rep_e, not vss, so the taps ride up with the replica
* after power-down instead of charging through 4 kohm.
Xctrip v_trip rep_e cap_cmim w=14u l=14u  ; 0.3 pF
Xcrel v_rel rep_e cap_cmim w=14u l=14u  ; same as Xctrip

* Invert the test controls
Xmfbn force_b force_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmfbp force_b force_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xms0n sel0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xms0p sel0b sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xms1n sel1b sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xms1p sel1b sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xms2n sel2b sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xms2p sel2b sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xms3n sel3b sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xms3p sel3b sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Enable the first mux level only in test mode
Xme1n1 en0 sel0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xme1n2 en0 force_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xme1p1 en0_mid sel0b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xme1p2 en0 force_b en0_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xme0n1 en0b sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xme0n2 en0b force_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xme0p1 en0b_mid sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xme0p2 en0b force_b en0b_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Select the test tap, first level
Xmx00 t0 en0b m0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx01 t1 en0 m0_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx02 t2 en0b m0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx03 t3 en0 m0_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx04 t4 en0b m0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx05 t5 en0 m0_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx06 t6 en0b m0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx07 t7 en0 m0_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx08 t8 en0b m0_4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx09 t9 en0 m0_4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx10 t10 en0b m0_5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx11 t11 en0 m0_5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx12 t12 en0b m0_6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx13 t13 en0 m0_6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx14 t14 en0b m0_7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx15 t15 en0 m0_7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Select the test tap, upper levels
Xmx20 m0_0 sel1b m1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx21 m0_1 sel1 m1_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx22 m0_2 sel1b m1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx23 m0_3 sel1 m1_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx24 m0_4 sel1b m1_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx25 m0_5 sel1 m1_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx26 m0_6 sel1b m1_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx27 m0_7 sel1 m1_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx40 m1_0 sel2b m2_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx41 m1_1 sel2 m2_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx42 m1_2 sel2b m2_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx43 m1_3 sel2 m2_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx80 m2_0 sel3b m3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmx81 m2_1 sel3 m3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive v_det from the selected tap
Xmforce m3 force_en v_det vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends det
