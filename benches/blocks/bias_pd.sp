* Kalvar bias cell, power-down current
.include corner.inc
.include ../../cells/bias.spice
.include ../../cells/glue.spice

* load each output like its consumer
.subckt consumers vga pa det cmp lad vss
Xvga1 vga vga vss vss npn13G2 Nx=1
Xvga2 vga vga vss vss npn13G2 Nx=1
Xvga3 vga vga vss vss npn13G2 Nx=1
Xvga4 vga vga vss vss npn13G2 Nx=1
Xvga5 vga vga vss vss npn13G2 Nx=1
Xvga6 vga vga vss vss npn13G2 Nx=1
Xvga_cap vga vss cap_cmim w=51.6u l=51.6u
Xpa1 pa pa vss vss npn13G2 Nx=1
Xpa2 pa pa vss vss npn13G2 Nx=1
Xpa_cap pa vss cap_cmim w=51.6u l=51.6u
Xdet det det vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xcmp cmp cmp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xladder lad ladder_bottom vss rppd w=1u l=19u b=0
Vladder ladder_bottom vss 0.6
.ends consumers

* feed the bias cell and the glue separately
Vdd vdd 0 {vdd}
Vdd_glue vdd_glue 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* hold pd high through a driver resistance
Rpd pd_pin vdd 100

Xglue pd_pin vss vss vss vss bias_hi bias_lo pd_int pdb_int gclk seq_enable vss vss vss vss vss vss force_en sel0 sel1 sel2 sel3 scan_out vdd_glue vss glue
Xbias vcc vdd vss pd_int pdb_int out_vga out_pa out_det out_lad out_cmp bias
Xload out_vga out_pa out_det out_cmp out_lad vss consumers

.options method=gear reltol=1e-4

.control
save i(vdd) i(vcc) i(vdd_glue) vdd
tran 1n 2u

* average over the second microsecond
meas tran i_vdd avg i(vdd) from=1u to=2u
meas tran i_vcc avg i(vcc) from=1u to=2u
meas tran i_glue avg i(vdd_glue) from=1u to=2u
let bias_vdd_ua = abs(i_vdd)*1e6
let bias_vcc_ua = abs(i_vcc)*1e6
let glue_ua = abs(i_glue)*1e6
let ipd_bias_ua = bias_vdd_ua + bias_vcc_ua
echo "ipd_bias_vdd_ua = $&bias_vdd_ua"
echo "ipd_bias_vcc_ua = $&bias_vcc_ua"
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "ipd_glue_static_ua = $&glue_ua"
.endc
.end
