* Kalvar glue logic
.subckt glue pd adapt_en test_en tclk cmp bias_hi bias_lo pd_int pdb_int gclk force_en sel0 sel1 sel2 sel3 scan_out vdd vss

* select the VGA bias
Xbias_lo bias_lo cmp adapt_en vdd vss sg13g2_nand2_2   ; one stage from cmp
Xbias_hi bias_hi pd_int bias_lo vdd vss sg13g2_nor2_2   ; sinks the VGA's 25 uA share current, low in power-down whatever cmp does

* buffer pd
Xpd_buffer pd_int pd vdd vss sg13g2_buf_4   ; about 50 fF of switch gates
Xpd_invert pdb_int pd vdd vss sg13g2_inv_4   ; same load as pd_int

* gate the test clock
Xclock_enable clock_enable test_en pdb_int vdd vss sg13g2_and2_1
Xclock_gate gclk tclk clock_enable vdd vss sg13g2_lgcp_1

* tie sequencer outputs low
Xtie_force force_en vdd vss sg13g2_tielo
Xtie_sel0 sel0 vdd vss sg13g2_tielo
Xtie_sel1 sel1 vdd vss sg13g2_tielo
Xtie_sel2 sel2 vdd vss sg13g2_tielo
Xtie_sel3 sel3 vdd vss sg13g2_tielo
Xtie_scan scan_out vdd vss sg13g2_tielo

* add wire loads
Xw_bias_lo bias_lo vss cparasitic c=10f
Xw_pd_int pd_int vss cparasitic c=20f
Xw_pdb_int pdb_int vss cparasitic c=20f

.ends glue
