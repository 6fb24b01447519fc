Kalvar burst: power-down, wake, small signal, envelope, release, power-down
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* pd released at 2 ns and raised again at 92 ns
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 92n 0 92.05n {vdd})
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* Small signal (-20 dBm at rf_out) to 55 ns and from 85 ns; between them three
* envelope periods of two tones, gated at the envelope nulls of 55 and 85 ns.
.param tone_peak=1m small_peak=1m
Vsmall small_gate 0 pwl(0 1 55n 1 55.5n 0 85n 0 85.5n 1)
Vtones tone_gate 0 pwl(0 0 55n 0 55.05n 1 85n 1 85.05n 0)
Bsrc src 0 v = small_peak * v(small_gate) * sin(2 * pi * 28e9 * time)
+ + tone_peak * v(tone_gate) * (sin(2 * pi * 28e9 * time) + sin(2 * pi * 28.1e9 * time))
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* settled gain; small signal for -20 dBm and tones for -1 dBm each at rf_out from it
ac lin 1 28e9 28e9
let gain_final_db = db(2 * v(rf_out))
let source_peak = 2 * sqrt(2 * 50 * 1e-3 * 10^(-2)) / abs(2 * v(rf_out))
let peak = 2 * sqrt(2 * 50 * 1e-3 * 10^(-0.1)) / abs(2 * v(rf_out))
wrdata gain_final.txt gain_final_db source_peak
alterparam tone_peak = $&peak
alterparam small_peak = $&source_peak
reset

* burst
save v(rf_out) v(pd) v(xdut.bias_hi) i(vcc) i(vdd)
tran 1p 102n 0 2p
wrdata burst.txt v(rf_out) v(pd) v(xdut.bias_hi) i(vcc) i(vdd)
.endc
.end
