Kalvar test path: comparator thresholds on the ladder taps
.include @header@
.include @netlist@
.include @stdcells@
.include @blocks@

.options method=gear reltol=1e-4
.param v_release_abs=0.29 v_trip_abs=0.31

* give the comparator's input its own ramp
Xblocks vcc vdd 0 pd_int pdb_int force_en sel sel sel sel comp_in v_det cmp seq_blocks
Xw_in comp_in 0 cparasitic c=6f

* power up, pd low
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd_int 200
Vpdb pdb_drive 0 {vdd}
Rpdb pdb_drive pdb_int 200

* leave the test path idle
Vforce force_en 0 0
Vsel sel 0 0

* Ramp the comparator's input slowly from below the release tap to above the trip
* tap and back, so the ladder's kick at each decision has settled before the next.
Vramp ramp 0 @ramp_pwl@
Rramp ramp comp_in 2k

.control
set wr_singlescale
set wr_vecnames

* centre the ramp on the taps of this corner
op
let trip_abs = v(xblocks.v_trip)
let release_abs = v(xblocks.v_rel)
alterparam v_trip_abs = $&trip_abs
alterparam v_release_abs = $&release_abs
reset

save v(xblocks.xdet.rep_e) v(comp_in) v(cmp)
tran 50p @stop@
wrdata thresholds.txt v(xblocks.xdet.rep_e) v(comp_in) v(cmp)
.endc
.end
