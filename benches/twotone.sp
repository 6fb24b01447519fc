Kalvar two-tone IMD3, adaptive and frozen bias
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* output level of each tone in dBm (--at tone_dbm=... for the level runs of the datasheet)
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

* Tones at 28.0 and 28.1 GHz. In phase at t = 0 (tone_sign 1) their envelope starts at a peak
* and has nulls at 5 and 15 ns, which bound the 10 ns window that the spectrum is taken over. In
* opposite phase (tone_sign -1) it starts from a null, so a run has nothing to settle and its
* window is 0 to 10 ns.
.param tone_peak=10m tone_sign=1
Btone src 0 v = tone_peak * (sin(2 * pi * 28e9 * time) + tone_sign * sin(2 * pi * 28.1e9 * time))
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* first source level from the small-signal gain
ac lin 1 28e9 28e9
let peak = sqrt(2 * 50 * 1e-3 * 10^(tone_dbm/10)) / abs(v(rf_out))
let target = sqrt(2 * 50 * 1e-3 * 10^(tone_dbm/10))
set target_value = "$&target"
set peak_value = "$&peak"

* Correct the source level on a short run from an envelope null in each mode, then run that mode
* from an envelope peak, so that the loop has tripped and released once before the window. The
* adaptive probe starts from the frozen level. The frozen correction takes the third-order law of
* the output stage's compression (the shortfall in dB grows with input power), because a plain ratio
* lands 0.1 to 0.15 dB short at the slow corners.
foreach adaptive 0 1
    alterparam adapt_level = $adaptive
    foreach pass 0 1
        alterparam tone_peak = $peak_value
        if $pass eq 1
            alterparam tone_sign = 1
        else
            alterparam tone_sign = -1
        end
        reset
        save v(rf_out) v(xdut.bias_hi) v(xdut.cmp) v(xdut.v_det) i(l.xdut.xmmid.xl_feed.l1)
        if $pass eq 1
            tran 0.5p 16.5n 0 1p
            wrdata twotone_{$adaptive}.txt v(rf_out) v(xdut.bias_hi) v(xdut.cmp) v(xdut.v_det) i(l.xdut.xmmid.xl_feed.l1)
        else
            tran 0.5p 10.1n 0 1p
            linearize v(rf_out)
            let t_window = time[0,19999]
            let v_window = v(rf_out)[0,19999]
            let low_c = mean(v_window * cos(2 * pi * 28e9 * t_window))
            let low_s = mean(v_window * sin(2 * pi * 28e9 * t_window))
            let high_c = mean(v_window * cos(2 * pi * 28.1e9 * t_window))
            let high_s = mean(v_window * sin(2 * pi * 28.1e9 * t_window))
            let level = sqrt(low_c^2 + low_s^2) + sqrt(high_c^2 + high_s^2)
            let step_db = 20 * log10($target_value / level)
            if $adaptive eq 0
                if step_db gt 0
                    if step_db lt 2
                        let step_db = step_db / (1 - 0.23 * step_db)
                    end
                end
            end
            let peak = $peak_value * 10^(step_db / 20)
            set peak_value = "$&peak"
        end
    end
    echo "source_peak_{$adaptive}_v = $peak_value"
end
.endc
.end
