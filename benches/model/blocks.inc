* Kalvar blocks with the loop opened
* The wiring and wire loads are those of the kalvar top, with three changes: the
* comparator's input (comp_in) and the glue's cmp input (glue_cmp) are ports, so a
* deck can close the loop or drive either side, and the detector's test controls are
* ports while the glue's test outputs go to their own nodes, with the sequencer's
* side of the glue held low as in reset.
.subckt model_blocks rf_in rf_out vcc vdd vss pd adapt_en force_en sel0 sel1 sel2 sel3 comp_in v_det glue_cmp cmp bias_hi

* signal path
Xmin  rf_in vga_base vga_bias vss match_in
Xvga  vga_base vga_bias vga_col vcc vss iref_vga bias_lo bias_hi pd_int vga
Xmmid vga_col pa_base pa_bias vcc vss match_mid
Xpa   pa_base pa_bias pa_col vcc vss iref_pa pd_int pa_out
Xmout pa_col rf_out vcc vss match_out

* envelope loop, opened at comp_in and glue_cmp
Xdet  rf_out v_det v_trip v_rel vcc vdd vss iref_det iref_lad pd_int force_en sel0 sel1 sel2 sel3 det
Xcmp  comp_in v_trip v_rel cmp vdd vss iref_cmp pdb_int comp

* bias and logic, the sequencer's tied outputs left on their own nodes
Xbias vcc vdd vss pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp bias
Xglue pd adapt_en vss vss glue_cmp bias_hi bias_lo pd_int pdb_int gclk seq_enable
+ vss vss vss vss vss vss glue_force glue_sel0 glue_sel1 glue_sel2 glue_sel3 glue_scan vdd vss glue

* wires between blocks
Xw_rfin   rf_in    vss cparasitic c=15f
Xw_rfout  rf_out   vss cparasitic c=15f
Xw_vgacol vga_col  vss cparasitic c=8f
Xw_pacol  pa_col   vss cparasitic c=10f
Xw_det    v_det    vss cparasitic c=6f
Xw_trip   v_trip   vss cparasitic c=4f
Xw_rel    v_rel    vss cparasitic c=4f
Xw_cmp    cmp      vss cparasitic c=5f
Xw_biaslo bias_lo  vss cparasitic c=8f
Xw_biashi bias_hi  vss cparasitic c=8f
Xw_pd     pd_int   vss cparasitic c=20f
Xw_pdb    pdb_int  vss cparasitic c=10f
Xw_ivga   iref_vga vss cparasitic c=10f
Xw_ipa    iref_pa  vss cparasitic c=10f
Xw_idet   iref_det vss cparasitic c=5f
Xw_ilad   iref_lad vss cparasitic c=5f
Xw_icmp   iref_cmp vss cparasitic c=5f
Xw_gclk   gclk     vss cparasitic c=10f

.ends model_blocks
