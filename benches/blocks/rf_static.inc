* references and controls held steady
iref_vga 0 iref_vga dc 0.4m
iref_pa 0 iref_pa dc 0.5m
vbias_lo bias_lo_src 0 dc {bias_lo_level}
rbias_lo bias_lo_src bias_lo 100

* bias_hi from bias_lo through the glue's NOR with pd_int, drawn as its devices
vlogic logic 0 dc {vdd}
xhi_n0 bias_hi pd_int 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
xhi_n1 bias_hi bias_lo 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.2812p as=0.5032p pd=2.24u ps=4.32u
xhi_p0 hi_mid pd_int logic logic sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
xhi_p1 bias_hi bias_lo hi_mid logic sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.4256p as=0.7616p pd=3u ps=5.84u
vpd pd_src 0 dc 0
rpd pd_src pd_int 100
