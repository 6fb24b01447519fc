Kalvar model fit: test taps at their operating points
.include @header@
.include @netlist@
.include @blocks@

.options method=gear reltol=1e-4

* blocks in test mode, the comparator's input on the forced v_det as in the top
Xblocks rf_in rf_out vcc vdd 0 pd adapt_en force_en sel0 sel1 sel2 sel3 v_det v_det cmp cmp bias_hi model_blocks

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* RF ports terminated, no signal
Rsrc rf_in 0 50
Rload rf_out 0 50

* logic inputs through their drivers, force_en high
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vforce force_drive 0 {vdd}
Rforce force_drive force_en 200
Vsel0 sel0_drive 0 0
Rsel0 sel0_drive sel0 200
Vsel1 sel1_drive 0 0
Rsel1 sel1_drive sel1 200
Vsel2 sel2_drive 0 0
Rsel2 sel2_drive sel2 200
Vsel3 sel3_drive 0 0
Rsel3 sel3_drive sel3 200

.control
* v_det has no DC path but the selected tap, so each operating point lands on it
@codes@
.endc
.end
