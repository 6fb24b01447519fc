* Kalvar envelope comparator
.subckt comp v_det v_trip v_rel cmp vdd vss iref_cmp pdb_int

* Invert the enable
Xmenn pd_loc pdb_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmenp pd_loc pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Mirror iref_cmp
Xmbias iref_cmp iref_cmp vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 50 uA
Xmtailn tail_p iref_cmp vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; 100 uA
Xmtailp tail_p tail_p vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
Xmtail tail tail_p vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u  ; 800 uA

* Bias the cascode gates
Xmcasp vcas tail_p vdd vdd sg13_lv_pmos w=5u l=1u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u  ; 25 uA
Xmcasn vcas vcas vss vss sg13_lv_nmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long, sets the fold nodes near 0.3 V

* Compare v_det with the selected tap
Xmin_ref fold_ref ref tail tail sg13_lv_pmos w=100u l=0.25u ng=10 as=34p ad=34p ps=206.8u pd=206.8u  ; 25 um2 for offset
Xmin_det fold_det v_det tail tail sg13_lv_pmos w=100u l=0.25u ng=10 as=34p ad=34p ps=206.8u pd=206.8u  ; 25 um2 for offset

* Fold the pair up into resistor loads
Xmsinkl fold_ref iref_cmp vss vss sg13_lv_nmos w=80u l=0.5u ng=20 as=27.2p ad=27.2p ps=173.6u pd=173.6u  ; 1 mA, above the whole tail
Xmsinkr fold_det iref_cmp vss vss sg13_lv_nmos w=80u l=0.5u ng=20 as=27.2p ad=27.2p ps=173.6u pd=173.6u  ; 1 mA, above the whole tail
Xmcasl load_ref vcas fold_ref vss sg13_lv_nmos w=60u l=0.13u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u  ; wide, keeps the fold nodes near 150 ohm
Xmcasr load_det vcas fold_det vss sg13_lv_nmos w=60u l=0.13u ng=6 as=20.4p ad=20.4p ps=124.1u pd=124.1u  ; wide, keeps the fold nodes near 150 ohm
Xrl vdd load_ref vss rppd w=2u l=3.85u  ; 500 ohm
Xrr vdd load_det vss rppd w=2u l=3.85u

* Cancel the kick of the pair on ref
* The tail follows v_det up to the crossing and pushes about 5 fC through the gate of
* Xmin_ref into ref. Xmkc inverts the tail at a gain near one, and Xckc returns the
* opposite charge, which keeps ref within about 1 mV of its tap on a 60 mV/ns ramp.
Xmkc anti tail vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.4 mA
Xrkc vdd anti vss rppd w=2u l=5.4u  ; 700 ohm, fast against the 0.25 pF of Xckc
Xckc ref anti ref vss sg13_lv_nmos w=10u l=2.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; gate capacitor, sized for no net kick at tt

* Amplify again
Xmpa a2 load_ref s2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmpb b2 load_det s2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmptail s2 iref_cmp vss vss sg13_lv_nmos w=72u l=0.5u ng=18 as=24.48p ad=24.48p ps=156.2u pd=156.2u  ; 900 uA
Xrpa vdd a2 vss rppd w=2u l=5.4u  ; 700 ohm
Xrpb vdd b2 vss rppd w=2u l=5.4u

* Convert to one side
Xmsa o2 b2 s3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmsb d2 a2 s3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmstail s3 iref_cmp vss vss sg13_lv_nmos w=48u l=0.5u ng=12 as=16.32p ad=16.32p ps=104.2u pd=104.2u  ; 600 uA
Xmsd d2 d2 vdd vdd sg13_lv_pmos w=16u l=0.15u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
Xmsm o2 d2 vdd vdd sg13_lv_pmos w=16u l=0.15u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* Hold o2 at the inverter threshold
Xmtn t1 o2 tia_vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmtp t1 o2 vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; strong, holds o2 near d2 for low offset
Xmfoot tia_vss pdb_int vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  ; wide, little drop
Xrt t1 o2 vss rppd w=0.5u l=7.6u  ; 2 k, low enough to charge the wiring on t1

* Gate the decision with the bias flag
Xmg1n cmpb t1 gate_mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same stack as the held inverter, same threshold
Xmg2n gate_mid ok vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
Xmg1p cmpb t1 vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xmg2p cmpb ok vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Drive cmp
Xmon cmp cmpb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xmop cmp cmpb vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Clear ok in power-down or while unbiased
Xmokan ok unbiased vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmokbn ok pd_loc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmokap ok_mid unbiased vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmokbp ok pd_loc ok_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Flag a missing bias current or a low supply
Xmokn unbiased iref_cmp unbiased_low vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA once biased
Xmokv unbiased_low vdd_ok vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmokp unbiased vss vdd vdd sg13_lv_pmos w=1u l=3.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; loses to Xmokn, but follows vdd on a slow ramp
Xcok vss unbiased vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; 0.2 pF of gate, holds cmp low until the gain stages have settled

* Sense vdd above a PMOS threshold and a resistor drop
* vdd_ok rises once the chain through Xmvdp and Xrvd carries half of Xmvdn's current, near
* 0.91 V at tt, 0.95 V at slow_cold and 0.83 V at fast_hot. Below that the gain stages lack
* headroom and cmp went high with v_det 100 mV under the tap.
Xmvdp vdd_gate vdd_gate vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrvd vdd_gate vdd_drop vss rppd w=0.5u l=50u  ; 26 k
Xmvdn vdd_drop iref_cmp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA
Xmvdm vdd_ok vdd_gate vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmvdk vdd_ok iref_cmp vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of Xmvdn

* Drive the threshold switches from cmp, one inverter apart
* On a falling cmp the trip switch closes before the release switch opens, so the release
* switch's channel charge lands on ref with the trip tap already on it. Driven from cmpb,
* the trip switch stayed open while cmpb stalled near its threshold on a slow release.
Xmseln sel_trip cmp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmselp sel_trip cmp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreln sel_rel sel_trip vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmrelp sel_rel sel_trip vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch the threshold from v_trip to v_rel once tripped
Xmstrip v_trip sel_trip ref vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; taps sit low, NMOS passes them; closed in power-down, so ref rests on its tap
Xmsrel v_rel sel_rel ref vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same as Xmstrip, so their charges cancel
Xcref vdd ref vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.1 pF, Xckc adds 0.25 pF

* Disable the bias, park both mirror nodes high
Xmoff_bias iref_cmp pd_loc vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; clears 1.4 pF of sink gates within a few ns, so the 3.5 mA stages stop
Xmoff_tail tail_p pdb_int vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; lifts 1.7 pF of mirror gates within 1 ns, since Xmtail conducts into Xmoff_kick until it does
Xmoff_d2 d2 pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmoff_o2 o2 pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmoff_kick tail pd_loc vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; the floating tail would turn Xmkc on
Xmoff_ok unbiased pdb_int vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comp
