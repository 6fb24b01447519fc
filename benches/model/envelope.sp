Kalvar envelope model, two tones at 28.0 and 28.1 GHz
.model envelope_model kalvar_env @parameters@

* Tones of peak amplitude tone_peak each, as the envelope about 28.0 GHz.
.param tone_peak=10m adapt=1
Bin_i in_i 0 v = tone_peak * (1 + cos(2 * pi * 100e6 * time))
Bin_q in_q 0 v = tone_peak * sin(2 * pi * 100e6 * time)

* controls
Vadapt adapt_en 0 {adapt * @vdd@}
Vforce force_en 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0

Nmodel in_i in_q out_i out_q adapt_en force_en sel0 sel1 sel2 sel3 cmp bias_hi v_det mirror envelope_model

.control
pre_osdi @osdi@
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
