* references and controls held steady
iref_vga 0 iref_vga dc 0.4m
iref_pa 0 iref_pa dc 0.5m
vbias_lo bias_lo_src 0 dc {bias_lo_level}
rbias_lo bias_lo_src bias_lo 100
vpd pd_src 0 dc 0
rpd pd_src pd_int 100
