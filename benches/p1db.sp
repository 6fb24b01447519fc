Kalvar output compression, adaptive and frozen bias
.include ../cells/kalvar.spice

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
Vpd pd_drive 0 0
Rpd pd_drive pd 200
* adapt_en as a fraction of vdd, cleared for the frozen case
.param adapt_level=1
Vadapt adapt_drive 0 {adapt_level * vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* Available input power, in dB above the level that gives -12 dBm at rf_out at the
* small-signal gain: flat for 2 ns, up 6 dB at 2 dB/ns, then up 18 dB at 0.5 dB/ns.
.param start_dbm=-45
Venv envelope 0 pwl(0 0 2n 0 5n 6 41n 24)
Bsrc src 0 v = 2 * sqrt(2 * 50 * 1e-3 * pow(10, (start_dbm + v(envelope)) / 10)) * sin(2 * pi * 28e9 * time)
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

* Solve with KLU, which ran this deck 6 to 10% faster at tt with the same figures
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
    save v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi) v(xdut.vga_col) v(xdut.pa_col) v(xdut.xvga.mid) v(xdut.xpa.mid)
    tran 1p 41n 0 1p
    wrdata p1db_{$adaptive}.txt v(src) v(rf_out) i(vcc) i(vdd) v(xdut.bias_hi) v(xdut.vga_col) v(xdut.pa_col) v(xdut.xvga.mid) v(xdut.xpa.mid)
end
.endc
.end
