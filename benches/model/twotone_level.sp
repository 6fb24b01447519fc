Kalvar two-tone IMD3 at a chosen tone level, adaptive and frozen bias
.include ../../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* output level of each tone in dBm, set with --at tone_dbm=...
.param tone_dbm=-1
.csparam tone_dbm={tone_dbm}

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

* Tones at 28.0 and 28.1 GHz. Their envelope has nulls at 5 and 15 ns, which
* bound the 10 ns window that the spectrum is taken over.
.param tone_peak=10m
Btone src 0 v = tone_peak * (sin(2 * pi * 28e9 * time) + sin(2 * pi * 28.1e9 * time))
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* first source level from the small-signal gain, for tone_dbm a tone
ac lin 1 28e9 28e9
let peak = 2 * sqrt(2 * 50 * 1e-3 * 10^(tone_dbm/10)) / abs(2 * v(rf_out))
set peak_value = "$&peak"

* adaptive (1) and frozen (0) bias
foreach adaptive 1 0
    alterparam adapt_level = $adaptive

    * level search: the first run rescales the source to the target tone level
    foreach pass 0 1
        alterparam tone_peak = $peak_value
        reset
        save v(rf_out) v(xdut.bias_hi) v(xdut.cmp) v(xdut.v_det) i(l.xdut.xmmid.xl_feed.l1)
        tran 0.5p 16.5n 0 1p
        if $pass eq 1
            wrdata twotone_{$adaptive}.txt v(rf_out) v(xdut.bias_hi) v(xdut.cmp) v(xdut.v_det) i(l.xdut.xmmid.xl_feed.l1)
        else
            linearize v(rf_out)
            let t_window = time[10000,29999]
            let v_window = v(rf_out)[10000,29999]
            let low_c = mean(v_window * cos(2 * pi * 28e9 * t_window))
            let low_s = mean(v_window * sin(2 * pi * 28e9 * t_window))
            let high_c = mean(v_window * cos(2 * pi * 28.1e9 * t_window))
            let high_s = mean(v_window * sin(2 * pi * 28.1e9 * t_window))
            let level = sqrt(low_c^2 + low_s^2) + sqrt(high_c^2 + high_s^2)
            let peak = $peak_value * sqrt(2 * 50 * 1e-3 * 10^(tone_dbm/10)) / level
            set peak_value = "$&peak"
        end
    end
    echo "source_peak_{$adaptive}_v = $peak_value"
end
.endc
.end
