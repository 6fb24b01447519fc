Kalvar model fit: comparator thresholds and delay, mirror step
.include @header@
.include @netlist@
.include @blocks@

.options method=gear reltol=1e-4
.param v_trip_abs=0.4

* blocks with the comparator driving the glue, and its input on its own ramp
Xblocks rf_in rf_out vcc vdd 0 pd adapt_en force_en sel0 sel1 sel2 sel3 comp_in v_det cmp cmp bias_hi model_blocks

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* RF ports terminated, no signal
Rsrc rf_in 0 50
Rload rf_out 0 50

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

* Ramp the comparator input slowly through both thresholds for their levels, then at
* 60 mV/ns, about the detector's rate at the trip point under -1 dBm tones, for the delay.
Vramp ramp 0 @ramp_pwl@
Rramp ramp comp_in 1k
Xw_in comp_in 0 cparasitic c=6f

.control
set wr_singlescale
set wr_vecnames

* centre the ramps on the taps of this corner
op
let trip_abs = v(xblocks.v_trip)
alterparam v_trip_abs = $&trip_abs
reset

save v(xblocks.xdet.rep_e) v(comp_in) v(cmp) v(bias_hi) i(l.xblocks.xmmid.xl_feed.l1)
tran 5p @stop@ 0 @step@
wrdata static.txt v(xblocks.xdet.rep_e) v(comp_in) v(cmp) v(bias_hi) i(l.xblocks.xmmid.xl_feed.l1)
.endc
.end
