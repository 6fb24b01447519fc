* Kalvar power ramp between 50 ohm ports

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
Vpd pd_drive 0 0
Rpd pd_drive pd 200
* adapt_en as a fraction of vdd, cleared for frozen bias
.param adapt_level=1
Vadapt adapt_drive 0 {adapt_level * vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* Available input power, in dB above the level that gives -12 dBm at rf_out at the
* small-signal gain: flat for 2 ns, up 12 dB at 2 dB/ns, then up 14 dB at 0.5 dB/ns.
.param start_dbm=-45
Venv envelope 0 pwl(0 0 2n 0 8n 12 36n 26)
Bsrc src 0 v = 2 * sqrt(2 * 50 * 1e-3 * pow(10, (start_dbm + v(envelope)) / 10)) * sin(2 * pi * 28e9 * time)
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50
