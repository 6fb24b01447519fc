* Kalvar glue, delays and clock gate
.include corner.inc
.include ../../cells/glue.spice

* model the consumer gates
.subckt gate_load in vdd vss
Xn1 vss in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xn2 vss in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends gate_load

.subckt pd_load in vdd vss
Xn1 vss in vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xn2 vss in vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xn3 vss in vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xn4 vss in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xn5 vss in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xp1 vdd in vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends pd_load

.subckt pdb_load in vdd vss
Xn1 vss in vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xn2 vss in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xn3 vss in vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xp1 vdd in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.7u pd=8.7u
.ends pdb_load

* apply the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* drive inputs through 100 ohm with 50 ps edges
Vpd pd_source 0 pwl(0 {vdd} 200n {vdd} 200.05n 0 420n 0 420.05n {vdd})
Vadapt adapt_source 0 pwl(0 0 330n 0 330.05n {vdd})
Vtest test_source 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0)
Vtclk tclk_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Vcmp cmp_source 0 pwl(0 0 350n 0 350.05n {vdd} 370n {vdd} 370.05n 0)
Rpd pd_source pd 100
Radapt adapt_source adapt_en 100
Rtest test_source test_en 100
Rtclk tclk_source tclk 100
Rcmp cmp_source cmp 100

Xglue pd adapt_en test_en tclk cmp bias_hi bias_lo pd_int pdb_int gclk seq_enable vss vss vss vss vss vss force_en sel0 sel1 sel2 sel3 scan_out vdd vss glue

* load the outputs
Xload_lo bias_lo vdd vss gate_load
Xload_hi bias_hi vdd vss gate_load
Xload_gclk gclk vdd vss gate_load
Xload_pd pd_int vdd vss pd_load
Xload_pdb pdb_int vdd vss pdb_load

.options method=gear reltol=1e-4

.control
save pd cmp bias_lo bias_hi pd_int pdb_int gclk i(vdd) force_en sel0 sel1 sel2 sel3 scan_out
tran 10p 450n

* measure delays between half-supply crossings
let half = 0.6
meas tran t_cmp_rise when cmp=half rise=1
meas tran t_cmp_fall when cmp=half fall=1
meas tran t_lo_fall when bias_lo=half fall=1 from=340n
meas tran t_lo_rise when bias_lo=half rise=1 from=340n
meas tran t_hi_rise when bias_hi=half rise=1 from=340n
meas tran t_hi_fall when bias_hi=half fall=1 from=340n
meas tran t_pd_fall when pd=half fall=1
meas tran t_pd_rise when pd=half rise=1
meas tran t_int_fall when pd_int=half fall=1
meas tran t_int_rise when pd_int=half rise=1
meas tran t_intb_rise when pdb_int=half rise=1
meas tran t_intb_fall when pdb_int=half fall=1
let bias_lo_fall_ps = (t_lo_fall - t_cmp_rise)*1e12
let bias_lo_rise_ps = (t_lo_rise - t_cmp_fall)*1e12
let bias_hi_rise_ps = (t_hi_rise - t_cmp_rise)*1e12
let bias_hi_fall_ps = (t_hi_fall - t_cmp_fall)*1e12
let pd_int_fall_ps = (t_int_fall - t_pd_fall)*1e12
let pd_int_rise_ps = (t_int_rise - t_pd_rise)*1e12
let pdb_int_rise_ps = (t_intb_rise - t_pd_fall)*1e12
let pdb_int_fall_ps = (t_intb_fall - t_pd_rise)*1e12
echo "bias_lo_fall_ps = $&bias_lo_fall_ps"
echo "bias_lo_rise_ps = $&bias_lo_rise_ps"
echo "bias_hi_rise_ps = $&bias_hi_rise_ps"
echo "bias_hi_fall_ps = $&bias_hi_fall_ps"
echo "pd_int_fall_ps = $&pd_int_fall_ps"
echo "pd_int_rise_ps = $&pd_int_rise_ps"
echo "pdb_int_rise_ps = $&pdb_int_rise_ps"
echo "pdb_int_fall_ps = $&pdb_int_fall_ps"

* check the gclk swing in each state
meas tran swing_pd_test_low pp gclk from=20n to=100n
meas tran swing_pd_test_high pp gclk from=110n to=200n
meas tran swing_run pp gclk from=210n to=300n
meas tran swing_test_low pp gclk from=310n to=420n
meas tran swing_pd_after pp gclk from=430n to=450n
echo "gclk_swing_pd_v = $&swing_pd_test_high"
echo "gclk_swing_pd_test_low_v = $&swing_pd_test_low"
echo "gclk_swing_running_v = $&swing_run"
echo "gclk_swing_test_low_v = $&swing_test_low"

* count gclk pulses from its high time
let gclk_high = gclk gt half
meas tran high_time integ gclk_high from=200n to=300n
let gclk_pulses_running = floor(high_time/10n + 0.5)
echo "gclk_pulses_running = $&gclk_pulses_running"

* check the tie cells
meas tran tie_max max force_en
echo "tie_force_en_max_v = $&tie_max"

* average the supply current with tclk running
meas tran i_pd avg i(vdd) from=20n to=100n
meas tran i_pd_test avg i(vdd) from=120n to=200n
let ipd_tclk_ua = abs(i_pd)*1e6
let ipd_tclk_test_ua = abs(i_pd_test)*1e6
echo "ipd_tclk_ua = $&ipd_tclk_ua"
echo "ipd_tclk_test_high_ua = $&ipd_tclk_test_ua"
.endc
.end
