* Bias cell with its reference loads, powered up
.include ../../cells/bias.spice
vdd vdd 0 dc {vdd}
vpd_int pd_int 0 dc 0
vpdb_int pdb_int 0 dc {vdd}
xbias vcc vdd 0 pd_int pdb_int iref_vga iref_pa_cell iref_det iref_lad iref_cmp bias
vmeas_ref iref_pa iref_pa_cell dc 0
rload_det iref_det 0 2k
rload_lad iref_lad 0 5k
rload_cmp iref_cmp 0 2k

* bias_hi from bias_lo through the glue's NOR with pd_int, drawn as its devices
vbias_lo bias_lo_src 0 dc {bias_lo_level}
rbias_lo bias_lo_src bias_lo 100
xhi_n0 bias_hi pd_int 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
xhi_n1 bias_hi bias_lo 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
xhi_p0 hi_mid pd_int vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
xhi_p1 bias_hi bias_lo hi_mid vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
