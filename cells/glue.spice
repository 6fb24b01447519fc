* Kalvar glue logic
.subckt glue pd adapt_en test_en tclk cmp bias_hi bias_lo pd_int pdb_int gclk seq_enable
+ seq_force seq_sel0 seq_sel1 seq_sel2 seq_sel3 seq_scan force_en sel0 sel1 sel2 sel3 scan_out vdd vss

* select the VGA bias
Xbias_lo bias_lo cmp adapt_en vdd vss sg13g2_nand2_2   ; one stage from cmp
Xbias_hi bias_hi pd_int bias_lo vdd vss sg13g2_nor2_2   ; sinks the VGA's 25 uA share current, low in power-down whatever cmp does

* buffer pd
Xpd_buffer pd_int pd vdd vss sg13g2_buf_4   ; about 50 fF of switch gates
Xpd_invert pdb_int pd vdd vss sg13g2_inv_4   ; same load as pd_int

* gate the test clock
* The sequencer runs only while test_en is high and pd low, and is held in reset otherwise.
Xclock_enable seq_enable test_en pdb_int vdd vss sg13g2_and2_1
Xclock_gate gclk tclk seq_enable vdd vss sg13g2_lgcp_1

* buffer the sequencer's outputs
Xforce_buffer force_en seq_force vdd vss sg13g2_buf_1
Xsel0_buffer sel0 seq_sel0 vdd vss sg13g2_buf_1
Xsel1_buffer sel1 seq_sel1 vdd vss sg13g2_buf_1
Xsel2_buffer sel2 seq_sel2 vdd vss sg13g2_buf_1
Xsel3_buffer sel3 seq_sel3 vdd vss sg13g2_buf_1
Xscan_buffer scan_out seq_scan vdd vss sg13g2_buf_2   ; to an output pad cell's input, 50 fF with its wire

* add wire loads
Xw_bias_lo bias_lo vss cparasitic c=10f
Xw_pd_int pd_int vss cparasitic c=20f
Xw_pdb_int pdb_int vss cparasitic c=20f

.ends glue
