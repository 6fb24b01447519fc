Kalvar test mode with the sequencer
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* tester pins through their drivers
* pd is low from the start, test_en rises at 100 ns, and tclk runs at 50 MHz
* with rising edges at 10 ns + 20 ns k, so the first edge after test_en is at 110 ns.
.param tclk_period=20n test_start=100n
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 pwl(0 0 {test_start} 0 {test_start + 0.5n} {vdd})
Rtest test_drive test_en 200
Vclk clk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk_period / 2 - 0.5n} {tclk_period})
Rclk clk_drive tclk 200
Cscan scan_out 0 50f   ; pad input and wire

* no RF: both ports terminated
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
* The default reltol holds the taps to about 0.3 mV against their 7 mV steps, at half the CPU time of 1e-4.
option method=gear reltol=1e-3
save v(tclk) v(test_en) v(scan_out)
tran 0.5n 4300n 0 2n
wrdata testmode.txt v(tclk) v(test_en) v(scan_out)
.endc
.end
