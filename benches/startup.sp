Kalvar bias start-up from a supply ramp
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies ramp from zero; the ramp time is set per case
.param ramp=100n
Vcc vcc 0 pwl(0 0 {ramp} {vcc})
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* pd low through the ramp, or released 100 ns after it
.param release=0
Vpd pd_drive 0 pwl(0 0 1p {release > 0 ? vdd : 0} {ramp + release} {release > 0 ? vdd : 0} {ramp + release + 50p} 0)
Rpd pd_drive pd 200
Vadapt adapt_drive 0 pwl(0 0 {ramp} {vdd})
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* no RF: both ports terminated
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
* The extracted VGA stalled a 2 ns largest step ("timestep too small") as it turned on at
* slow_hot and fast_hot, so the fast ramps take 0.5 ns and more iterations a point.
option method=gear reltol=1e-4 itl4=200
save i(vcc) i(vdd)

* fast ramp, pd held low
tran 0.1n 2100n 0 0.5n
wrdata startup_fast.txt i(vcc) i(vdd)

* Fast ramp, pd released after it
* The VGA's HBTs stalled with a timestep too small 2.3 ns after the release at fast_hot on a
* 0.5 ns largest step, so this case takes 0.25 ns.
alterparam release=100n
reset
tran 0.1n 2200n 0 0.25n
wrdata startup_release.txt i(vcc) i(vdd)

* slow ramp, pd held low
* A 100 ns largest step gave the same settling as 20 ns (0 ns after the ramp at tt, slow_hot and
* fast_hot) in about a third of the CPU time.
alterparam release=0
alterparam ramp=1m
reset
tran 10n 1.002m 0 100n
wrdata startup_slow.txt i(vcc) i(vdd)
.endc
.end
