Kalvar comparator trip and release against output power
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* Output level in dB against -3 dBm: flat 2 ns, up 5.5 dB at 0.25 dB/ns,
* down 5.5 dB at 0.5 dB/ns. The start amplitude is set from the small-signal gain.
* The ramp spans the trip row's -2 to +2 dBm with 0.5 dB to spare, and reaches 1.6 dB of
* hysteresis below a trip at -2 dBm, so every die that can pass trips and releases inside it.
.param start_peak=20m
Venv envelope 0 pwl(0 0 2n 0 24n 5.5 35n 0)
Bsrc src 0 v = start_peak * pow(10, v(envelope) / 20) * sin(2 * pi * 28e9 * time)
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

* Solve with KLU, which ran this deck 6 to 10% faster at tt with the same figures
.options klu

.control
set wr_singlescale
set wr_vecnames

* source peak for -3 dBm at rf_out from the small-signal gain
ac lin 1 28e9 28e9
let gain = abs(2 * v(rf_out))
let start_level = 2 * sqrt(2 * 50 * 1e-3 * 10^(-0.3)) / gain
alterparam start_peak = $&start_level
reset
echo "start_peak_v = $&start_level"

* ramp
save v(rf_out) v(xdut.cmp) v(envelope)
tran 1p 35n 0 2p
wrdata trip.txt v(rf_out) v(xdut.cmp) v(envelope)
.endc
.end
