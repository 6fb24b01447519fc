Kalvar output compression, adaptive and frozen bias
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq
.include p1db_drive.inc
.options klu

.control
set wr_singlescale
set wr_vecnames

* start level from the small-signal gain
ac lin 1 28e9 28e9
let start_level = -12 - db(2 * v(rf_out))
alterparam start_dbm = $&start_level

* adaptive (1) and frozen (0) bias
foreach adaptive 1 0
    alterparam adapt_level = $adaptive
    reset
    save v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi)
    tran 1p 36n 0 1p
    wrdata compression_{$adaptive}.txt v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi)
end
.endc
.end
