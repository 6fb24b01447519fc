VGA gain step at 28 GHz in the RF chain
.include ../../cells/coil.spice
.include ../../cells/match_in.spice
.include ../../cells/match_mid.spice
.include ../../cells/pa_out.spice
.include ../../cells/match_out.spice
.include ../../cells/bias.spice

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* signal path between 50 ohm ports
Xmatch_in rf_in vga_base vga_bias 0 match_in
Xdut vga_base vga_bias vga_col vcc 0 iref_vga bias_lo bias_hi pd_int vga
Xmatch_mid vga_col pa_base pa_bias vcc 0 match_mid
Xpa pa_base pa_bias pa_col vcc 0 iref_pa pd_int pa_out
Xmatch_out pa_col rf_out vcc 0 match_out
Vsource src 0 dc 0 ac 1
Rsource src rf_in 50
Rload rf_out 0 50

* detector tap on rf_out, about its coupling capacitance
Xdet_tap rf_out 0 cap_cmim w=4u l=4u

* wires between blocks as in the macro
Xw_rfin rf_in 0 cparasitic c=15f
Xw_rfout rf_out 0 cparasitic c=15f
Xw_vgacol vga_col 0 cparasitic c=8f
Xw_pacol pa_col 0 cparasitic c=10f
Xw_biaslo bias_lo 0 cparasitic c=8f
Xw_pd pd_int 0 cparasitic c=20f
Xw_pdb pdb_int 0 cparasitic c=10f
Xw_ivga iref_vga 0 cparasitic c=10f
Xw_ipa iref_pa 0 cparasitic c=10f

* bias cell out of power-down, its other outputs into resistors near their loads
Vpd pd_drive 0 0
Rpd pd_drive pd_int 200
Vpdb pdb_drive 0 {vdd}
Rpdb pdb_drive pdb_int 200
Xbias vcc vdd 0 pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp bias
Xload_det iref_det 0 0 rppd w=1u l=46u
Xload_lad iref_lad 0 0 rppd w=1u l=134u
Xload_cmp iref_cmp 0 0 rppd w=1u l=46u

* bias_lo from the glue's drive level, high for default bias
.param bias_lo_level={vdd}
Vbias_lo bias_lo_drive 0 {bias_lo_level}
Rbias_lo bias_lo_drive bias_lo 200

* bias_hi through the glue's NOR with pd_int, drawn as its devices
XNhi0 bias_hi pd_int 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
XNhi1 bias_hi bias_lo 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
XPhi0 hi_mid pd_int vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
XPhi1 bias_hi bias_lo hi_mid vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
Xw_biashi bias_hi 0 cparasitic c=8f

.control
* Measure the carrier gain at default bias, then at maximum bias
op
ac lin 1 28e9 28e9
let gain_default_db = db(2*v(rf_out))
let phase_default = cph(v(rf_out))*180/pi
echo "gain_default_db = $&gain_default_db"
set gain_default = "$&gain_default_db"
set phase_default = "$&phase_default"
alter Vbias_lo dc = 0
op
ac lin 1 28e9 28e9
let gain_step_db = db(2*v(rf_out)) - $gain_default
let phase_step_deg = cph(v(rf_out))*180/pi - $phase_default
echo "gain_step_db = $&gain_step_db"
echo "phase_step_deg = $&phase_step_deg"
.endc
.end
