* references and controls held steady
iref_vga 0 iref_vga dc 0.4m
iref_pa 0 iref_pa dc 0.5m
vbias_lo bias_lo_src 0 dc {bias_lo_level}
rbias_lo bias_lo_src bias_lo 100

* bias_hi from bias_lo through the glue's inverter, drawn as its two devices
vlogic logic 0 dc {vdd}
xhi_n bias_hi bias_lo 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
xhi_p bias_hi bias_lo logic logic sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
vpd pd_src 0 dc 0
rpd pd_src pd_int 100
