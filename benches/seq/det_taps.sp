Kalvar test path: forced ladder taps at their operating points
.include @header@
.include @netlist@
.include @stdcells@
.include @blocks@

.options method=gear reltol=1e-4 noopiter

* tie the comparator to the forced v_det
Xblocks vcc vdd 0 pd_int pdb_int force_en sel0 sel1 sel2 sel3 v_det v_det cmp seq_blocks

* power up, pd low
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd_int 200
Vpdb pdb_drive 0 {vdd}
Rpdb pdb_drive pdb_int 200

* drive the sequencer's outputs through their drivers, force_en high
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
@codes@
.endc
.end
