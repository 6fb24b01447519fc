Kalvar model fit: RF chain compression and detector
.include @header@
.include @netlist@
.include @blocks@

.options method=gear reltol=1e-4

* blocks with the bias state forced at the glue's cmp input, the comparator loading v_det
Xblocks rf_in rf_out vcc vdd 0 pd adapt_en force_en sel0 sel1 sel2 sel3 v_det v_det glue_cmp cmp_free bias_hi model_blocks
Xw_free cmp_free 0 cparasitic c=5f

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vforce force_drive 0 0
Rforce force_drive force_en 200
Vsel0 sel0_drive 0 0
Rsel0 sel0_drive sel0 200
Vsel1 sel1_drive 0 0
Rsel1 sel1_drive sel1 200
Vsel2 sel2_drive 0 0
Rsel2 sel2_drive sel2 200
Vsel3 sel3_drive 0 0
Rsel3 sel3_drive sel3 200
.param bias_level=0
Vcmp cmp_drive 0 {bias_level * vdd}
Rcmp cmp_drive glue_cmp 200

* Available input power in dB above the level that gives @base_dbm@ dBm at rf_out at the
* small-signal gain, set below from an AC run.
.param start_dbm=-40
Venv envelope 0 @envelope_pwl@
Bsrc src 0 v = 2 * sqrt(2 * 50 * 1e-3 * pow(10, (start_dbm + v(envelope)) / 10)) * sin(2 * pi * 28e9 * time)
Vac src src_ac dc 0 ac 1
Rsrc src_ac rf_in 50
Rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* small-signal gain and group delay in the forced bias state
alterparam bias_level = @bias_level@
reset
ac lin 3 27.9e9 28.1e9
let gain = 2 * v(rf_out)
let gain_db = db(gain[1])
let phase_deg = cph(gain[1]) * 180 / pi
let delay = -(cph(gain[2]) - cph(gain[0])) / (2 * pi * 0.2e9)
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "group_delay = $&delay"
let start = @base_dbm@ - gain_db
alterparam start_dbm = $&start
reset

save v(src) v(rf_out) v(v_det) v(xblocks.xdet.rep_e)
tran 0.5p @stop@ 0 1p
wrdata chain.txt v(src) v(rf_out) v(v_det) v(xblocks.xdet.rep_e)
.endc
.end
