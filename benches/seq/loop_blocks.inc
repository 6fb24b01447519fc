* Kalvar detector, comparator and bias for the test path

* The comparator's input (comp_in) is a port of its own, so a deck can tie it to
* v_det or drive it from a ramp.
.subckt seq_blocks vcc vdd vss pd_int pdb_int force_en sel0 sel1 sel2 sel3 comp_in v_det cmp

* join the blocks
Xbias vcc vdd vss pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp bias
Xdet  rf_out v_det v_trip v_rel vcc vdd vss iref_det iref_lad pd_int force_en sel0 sel1 sel2 sel3 det
Xcmp  comp_in v_trip v_rel cmp vdd vss iref_cmp pdb_int comp

* terminate rf_out, no signal
Rload rf_out vss 50

* load the RF references like the VGA and output stage do
Xvga1 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga2 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga3 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga4 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga5 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga6 iref_vga iref_vga vss vss npn13G2 Nx=1
Xvga_cap iref_vga vss cap_cmim w=51.6u l=51.6u
Xpa1 iref_pa iref_pa vss vss npn13G2 Nx=1
Xpa2 iref_pa iref_pa vss vss npn13G2 Nx=1
Xpa_cap iref_pa vss cap_cmim w=51.6u l=51.6u

* load cmp as the glue does
Xglue_load nand_y cmp vdd vdd vss sg13g2_nand2_2

* add the wires between blocks
Xw_det  v_det    vss cparasitic c=6f
Xw_trip v_trip   vss cparasitic c=4f
Xw_rel  v_rel    vss cparasitic c=4f
Xw_cmp  cmp      vss cparasitic c=5f
Xw_pd   pd_int   vss cparasitic c=20f
Xw_pdb  pdb_int  vss cparasitic c=10f
Xw_ivga iref_vga vss cparasitic c=10f
Xw_ipa  iref_pa  vss cparasitic c=10f
Xw_idet iref_det vss cparasitic c=5f
Xw_ilad iref_lad vss cparasitic c=5f
Xw_icmp iref_cmp vss cparasitic c=5f

.ends seq_blocks
