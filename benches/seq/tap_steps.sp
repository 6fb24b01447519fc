Kalvar test path: ladder taps stepped at the sequencer's pace
.include @header@
.include @netlist@
.include @stdcells@
.include @blocks@

.options method=gear reltol=1e-4

* tie the comparator to the forced v_det
Xblocks vcc vdd 0 pd_int pdb_int force_en sel0 sel1 sel2 sel3 v_det v_det cmp seq_blocks

* power up, pd released at 20 ns
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rpd pd_drive pd_int 200
Vpdb pdb_drive 0 pwl(0 0 20n 0 20.1n {vdd})
Rpdb pdb_drive pdb_int 200

* step the taps through the sequencer's drivers, all select bits together
Vforce force_drive 0 pwl(0 0 80n 0 80.1n {vdd})
Rforce force_drive force_en 200
Vsel0 sel0_drive 0 @sel0@
Rsel0 sel0_drive sel0 200
Vsel1 sel1_drive 0 @sel1@
Rsel1 sel1_drive sel1 200
Vsel2 sel2_drive 0 @sel2@
Rsel2 sel2_drive sel2 200
Vsel3 sel3_drive 0 @sel3@
Rsel3 sel3_drive sel3 200

.control
set wr_singlescale
set wr_vecnames
save v(v_det) v(xblocks.xdet.rep_e) v(xblocks.v_trip) v(xblocks.v_rel) v(cmp)
tran 50p @stop@
wrdata steps.txt v(v_det) v(xblocks.xdet.rep_e) v(xblocks.v_trip) v(xblocks.v_rel) v(cmp)
.endc
.end
