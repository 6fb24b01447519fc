* Comparator output while vdd ramps up
.include corner.inc
.include ../../cells/comp.spice

.options method=gear reltol=1e-4
.param tramp=2u tbias=0.5u

* Ramp vdd slowly from zero, hold it at the end
vdd vdd 0 pwl(0 0 tramp {vdd} 'tramp + 0.5u' {vdd})

* Source iref_cmp from a PMOS mirror on vdd as the bias block does. It starts near 0.3 V of
* vdd, earlier than the whole circuit's bias (0.4 V at slow_cold), so the supply check alone
* must hold cmp low over the rest of the ramp.
icore core 0 pwl(0 0 tbias 0 'tbias + 10n' 50u)
Xmref core core vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
Xmout iref_cmp core vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* Enable follows vdd through the glue inverter's output resistance
epdb pdb_src 0 vdd 0 1
rpdb pdb_src pdb_int 1k

* Hold v_det at rest and the taps at their levels
vdet det_src 0 0.202
rdet det_src v_det 1k
vtrip trip_src 0 0.302
rtrip trip_src v_trip 3k
vrel rel_src 0 0.2876
rrel rel_src v_rel 3k

Xcmp v_det v_trip v_rel cmp vdd 0 iref_cmp pdb_int comp

* Load cmp as the glue does
Xload nand_y cmp vdd vdd 0 sg13g2_nand2_1
Xwcmp cmp 0 cparasitic c=5f

.save v(cmp) v(vdd) v(iref_cmp) v(xcmp.ok)
.tran 1n 2.5u

.control
run
meas tran cmp_unbiased max v(cmp) from=0 to=0.49u
meas tran cmp_biased max v(cmp) from=0.51u to=2.5u
meas tran vdd_at_bias find v(vdd) at=0.51u
meas tran vdd_at_enable find v(vdd) when v(xcmp.ok)=0.5 rise=last
echo "cmp_max_unbiased_v = $&cmp_unbiased"
echo "cmp_max_biased_ramp_v = $&cmp_biased"
echo "vdd_when_biased_v = $&vdd_at_bias"
echo "vdd_when_enabled_v = $&vdd_at_enable"
.endc
.end
