* RF chain with the top-level wire loads
.include rf_chain.inc

* wires between blocks as in the macro
xw_rfin rf_in 0 cparasitic c=15f
xw_rfout rf_out 0 cparasitic c=15f
xw_vgacol vga_col 0 cparasitic c=8f
xw_pacol pa_col 0 cparasitic c=10f
