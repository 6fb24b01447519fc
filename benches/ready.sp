Kalvar envelope loop readiness after power-down, no RF
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* pd released at 2 ns
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* quiet 50 ohm ports
Rsrc rf_in 0 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* release and settle; the tap voltages and the comparator flag are read from 52 ns on
save v(pd) v(xdut.v_det) v(xdut.v_trip) v(xdut.xdet.rep_e) v(xdut.xdet.t7) v(xdut.xdet.t8) v(xdut.cmp) v(xdut.xcmp.unbiased)
tran 20p 202n 0 50p
wrdata ready.txt v(pd) v(xdut.v_det) v(xdut.v_trip) v(xdut.xdet.rep_e) v(xdut.xdet.t7) v(xdut.xdet.t8) v(xdut.cmp) v(xdut.xcmp.unbiased)
.endc
.end
