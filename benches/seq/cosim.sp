* Sequencer through d_cosim

* drive tclk at 50 MHz and test_en through their drivers
vclock clock_src 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclock clock_src tclk 200
cclock tclk 0 10f
venable enable_src 0 pwl(0 0 45n 0 45.2n {vdd})
renable enable_src test_en 200
cenable test_en 0 10f

* sum the select bits into a tap, with cmp fed back for 2 taps of hysteresis
rsel3 sel3 tap 1k
rsel2 sel2 tap 2k
rsel1 sel1 tap 4k
rsel0 sel0 tap 8k
rfeedback cmp tap 4k
rground tap 0 8k

* cut the bridges' default 1 ns delays to 10 ps
aclock [tclk test_en tap] [d_clk d_enable d_cmp] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* trip midway between taps 7 and 8
acompare [tap] [d_trip] trip_adc
.model trip_adc adc_bridge in_low={7.5/18*vdd} in_high={7.5/18*vdd} rise_delay=10p fall_delay=10p

* run the sequencer
aseq [d_clk d_enable d_trip d_trip] [d_force d_sel3 d_sel2 d_sel1 d_sel0 d_scan] seq_cosim
.model seq_cosim d_cosim simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p

adrive [d_force d_sel3 d_sel2 d_sel1 d_sel0 d_scan d_trip] [force_en sel3 sel2 sel1 sel0 scan_out cmp] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.param vdd=1.2
.tran 1n 4.5u

.control
run
set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(tclk) v(test_en) v(scan_out) v(force_en) v(sel3) v(sel2) v(sel1) v(sel0) v(cmp)
.endc
.end
