* Kalvar glue, power-down current with tclk running
.include corner.inc
.include ../../cells/glue.spice

* model the consumer gates
.subckt gate_load in vdd vss
Xn1 vss in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xn2 vss in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.7u pd=4.7u
.ends gate_load

* apply the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* hold pd high and run tclk at 50 MHz
Vtest test_source 0 pwl(0 0 200n 0 200.05n {vdd})
Vtclk tclk_source 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
Rpd pd vdd 100
Radapt adapt_en vss 100
Rtest test_source test_en 100
Rtclk tclk_source tclk 100
Rcmp cmp vss 100

Xglue pd adapt_en test_en tclk cmp bias_hi bias_lo pd_int pdb_int gclk seq_enable vss vss vss vss vss vss force_en sel0 sel1 sel2 sel3 scan_out vdd vss glue
Xload_lo bias_lo vdd vss gate_load
Xload_gclk gclk vdd vss gate_load

.options method=gear reltol=1e-4

.control
save gclk i(vdd)
tran 10p 400n

* average over whole tclk periods
meas tran i_pd avg i(vdd) from=40n to=200n
meas tran i_pd_test avg i(vdd) from=240n to=400n
meas tran swing pp gclk from=40n to=400n
let ipd_tclk_ua = abs(i_pd)*1e6
let ipd_tclk_test_high_ua = abs(i_pd_test)*1e6
echo "ipd_tclk_ua = $&ipd_tclk_ua"
echo "ipd_tclk_test_high_ua = $&ipd_tclk_test_high_ua"
echo "gclk_swing_pd_v = $&swing"
.endc
.end
