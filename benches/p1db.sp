Kalvar output compression with adaptive bias
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq
.include p1db_drive.inc

* Solve with KLU, which ran this deck 6 to 10% faster at tt with the same figures
.options klu

.control
set wr_singlescale
set wr_vecnames

* start level from the small-signal gain
ac lin 1 28e9 28e9
let start_level = -12 - db(2 * v(rf_out))
alterparam start_dbm = $&start_level

* ramp with adaptation on
reset
save v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi) v(xdut.vga_col) v(xdut.pa_col) v(xdut.xvga.mid) v(xdut.xpa.mid)
tran 1p 36n 0 1p
wrdata p1db_1.txt v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi) v(xdut.vga_col) v(xdut.pa_col) v(xdut.xvga.mid) v(xdut.xpa.mid)
.endc
.end
