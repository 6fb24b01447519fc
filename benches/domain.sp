Kalvar supply domains at the operating point and in power-down
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
* pd level as a fraction of vdd, raised for the power-down point
.param pd_level=0
Vpd pd_drive 0 {pd_level * vdd}
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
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
set filetype=ascii

* device terminals after expansion
listing e > expanded.txt

* settled point, then power-down
op
write operating.raw all
alterparam pd_level=1
reset
op
write powerdown.raw all
.endc
.end
