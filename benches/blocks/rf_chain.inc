* RF chain between 50 ohm ports
.include ../../cells/coil.spice
.include ../../cells/match_in.spice
.include ../../cells/vga.spice
.include ../../cells/match_mid.spice
.include ../../cells/pa_out.spice
.include ../../cells/match_out.spice

* supply, split to read each stage's current
vcc vcc 0 dc {vcc}
vsupply_vga vcc vcc_vga dc 0
vsupply_pa vcc vcc_pa dc 0

* signal path with a current probe at each network port
xmatch_in rf_in in_out vga_bias 0 match_in
vprobe_in in_out vga_base dc 0
xvga vga_base vga_bias vga_col vcc_vga 0 iref_vga bias_lo bias_hi pd_int vga
vprobe_col vga_col mid_in dc 0
xmatch_mid mid_in mid_out pa_bias vcc_vga 0 match_mid
vprobe_mid mid_out pa_base dc 0
xpa pa_base pa_bias pa_col vcc_pa 0 iref_pa pd_int pa_out
vprobe_pa pa_col out_in dc 0
* The collector feed has its own source, so a probe can lift it alone.
vsupply_out vcc_pa vcc_out dc 0
xmatch_out out_in rf_out vcc_out 0 match_out

* detector load
cdet rf_out 0 25f
