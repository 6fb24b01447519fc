Kalvar quiescent and power-down current
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* pd high from 300 ns; tclk runs at 50 MHz from 450 ns; test_en high from 700 ns
Vpd pd_drive 0 pwl(0 0 300n 0 300.05n {vdd})
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 pwl(0 0 700n 0 700.05n {vdd})
Rtest test_drive test_en 200
Vclk clk_drive 0 pulse(0 {vdd} 450n 50p 50p 9.95n 20n)
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* no RF: both ports terminated
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save i(vcc) i(vdd) v(pd) v(tclk) v(test_en)
tran 50p 1000n 0 0.5n
wrdata power.txt i(vcc) i(vdd) v(pd) v(tclk) v(test_en)
.endc
.end
