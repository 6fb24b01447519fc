Kalvar wake from power-down
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* pd released at 2 ns; its dc value of 0 gives the settled point for the final gain
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* 28 GHz small signal for -20 dBm at rf_out, set from the settled gain
.param source_peak=1m
Bsrc src 0 v = source_peak * sin(2 * pi * 28e9 * time)
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* settled gain with pd low
ac lin 1 28e9 28e9
let gain_final_db = db(2 * v(rf_out))
let source_peak = 2 * sqrt(2 * 50 * 1e-3 * 10^(-2)) / abs(2 * v(rf_out))
wrdata gain_final.txt gain_final_db source_peak
alterparam source_peak = $&source_peak
reset

* Release from power-down
* The run ends 34 ns after the release, more than twice the slowest wake seen at any corner,
* so that the gain is seen to stay settled.
save v(rf_out) v(pd)
tran 1p 36n 0 2p
wrdata wake.txt v(rf_out) v(pd)
.endc
.end
