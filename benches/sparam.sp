Kalvar S-parameters in both bias states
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

* 50 ohm ports
V1 rf_in 0 dc 0 ac 1 portnum=1 z0=50
V2 rf_out 0 dc 0 ac 0 portnum=2 z0=50

* Maximum bias without RF: v_det is held 50 mV above the trip tap through 100 ohm,
* as the test multiplexer would hold it, so the comparator and glue set bias_hi.
Bforce force 0 v = v(xdut.v_trip) + 0.05
Rforce force xdut.v_det 1e12

.control
set wr_singlescale
set wr_vecnames

* default bias
op
wrdata state_default.txt v(xdut.bias_hi) v(xdut.cmp)
sp dec 40 0.1e9 110e9
wrdata sp_default.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 5 27e9 29e9
wrdata sp28_default.txt s_1_1 s_2_1 s_1_2 s_2_2

* network ports and coil currents at the carrier, driven from rf_in
ac lin 1 28e9 28e9
wrdata networks.txt v(rf_in) i(v1) v(xdut.xmin.mid) v(xdut.vga_base) v(xdut.vga_col) v(xdut.xmmid.mid) v(xdut.pa_base) v(xdut.pa_col) v(xdut.xmout.mid) l.xdut.xmin.xl_series.l1#branch l.xdut.xmin.xl_shunt.l1#branch l.xdut.xmmid.xl_feed.l1#branch l.xdut.xmmid.xl_shunt.l1#branch l.xdut.xmmid.xl_series.l1#branch l.xdut.xmout.xl_series.l1#branch l.xdut.xmout.xl_shunt.l1#branch

* maximum bias
alter rforce 100
op
wrdata state_maximum.txt v(xdut.bias_hi) v(xdut.cmp)
sp dec 40 0.1e9 110e9
wrdata sp_maximum.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 5 27e9 29e9
wrdata sp28_maximum.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
