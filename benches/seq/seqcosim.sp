Kalvar sequencer in Verilator against the envelope model

.param vdd=@vdd@

* drive tclk at 50 MHz and test_en through their drivers
Vclock clock_drive 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclock clock_drive tclk 200
Cclock tclk 0 10f
Vtest test_drive 0 pwl(0 0 45n 0 45.2n {vdd})
Rtest test_drive test_en 200
Ctest test_en 0 10f

* bridge the sequencer, bits most significant first on both sides
Aseq_in [tclk test_en cmp bias_hi] [d_clk d_enable d_cmp d_bias] seq_adc
Aseq [d_clk d_enable d_cmp d_bias] [d_force d_sel3 d_sel2 d_sel1 d_sel0 d_scan] seq_cosim
Aseq_out [d_force d_sel3 d_sel2 d_sel1 d_sel0 d_scan] [force_en sel3 sel2 sel1 sel0 scan_out] seq_dac
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_cosim d_cosim simulation="@library@" delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* run the envelope model with no RF, adaptation on
Nenv in_i in_q out_i out_q adapt_en force_en sel0 sel1 sel2 sel3 cmp bias_hi v_det mirror kalvar_model
.model kalvar_model kalvar_env vdd={vdd}
+ @parameters@
Rin_i in_i 0 50
Rin_q in_q 0 50
Rout_i out_i 0 50
Rout_q out_q 0 50
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Cscan scan_out 0 10f

.control
pre_osdi @osdi@
set wr_singlescale
set wr_vecnames
save v(tclk) v(test_en) v(scan_out) v(force_en) v(sel3) v(sel2) v(sel1) v(sel0) v(cmp) v(bias_hi) v(v_det)
tran 1n 4.5u
wrdata cosim.txt v(tclk) v(test_en) v(scan_out) v(force_en) v(sel3) v(sel2) v(sel1) v(sel0) v(cmp) v(bias_hi) v(v_det)
.endc
.end
