* Kalvar bias cell, output compliance at its loads
.include corner.inc
.include ../../cells/bias.spice
.include ../../cells/det.spice
.include ../../cells/comp.spice
.param bias_lo_level={vdd}
.include pa_chain.inc

* Step each drain 25 mV either side of where its load holds it at this corner. The span is three
* times the 3-sigma Vbe spread of a single reference emitter (8 mV) and covers the VGA's bias step.
.param span=25m
.param op_vga=0.85 op_pa=0.85 op_det=0.35 op_lad=0.7 op_cmp=0.45
.csparam vdd_v={vdd}

* apply the supplies, bias running
Vdd vdd 0 {vdd}
Vpd pd_int 0 0
Vpdb pdb_int 0 {vdd}
vbias_lo bias_lo_src 0 dc {bias_lo_level}
rbias_lo bias_lo_src bias_lo 100

* load the first copy with the cells it feeds
Xbias vcc vdd 0 pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp bias
rsource rf_in 0 50
rload rf_out 0 50
vforce force_en 0 0
vs0 sel0 0 0
vs1 sel1 0 0
vs2 sel2 0 0
vs3 sel3 0 0
Xdet rf_out v_det v_trip v_rel vcc vdd 0 iref_det iref_lad pd_int force_en sel0 sel1 sel2 sel3 det
Xcmp v_det v_trip v_rel cmp vdd 0 iref_cmp pdb_int comp
Xnand nand_y cmp vdd vdd 0 sg13g2_nand2_1

* hold the drains of the second copy at the load's level, then 25 mV below and above it
Xbias_held vcc vdd 0 pd_int pdb_int held_vga held_pa held_det held_lad held_cmp bias
Vheld_vga held_vga 0 pwl(0 {op_vga} 150n {op_vga} 150.1n {op_vga-span} 250n {op_vga-span} 250.1n {op_vga+span})
Vheld_pa held_pa 0 pwl(0 {op_pa} 150n {op_pa} 150.1n {op_pa-span} 250n {op_pa-span} 250.1n {op_pa+span})
Vheld_det held_det 0 pwl(0 {op_det} 150n {op_det} 150.1n {op_det-span} 250n {op_det-span} 250.1n {op_det+span})
Vheld_lad held_lad 0 pwl(0 {op_lad} 150n {op_lad} 150.1n {op_lad-span} 250n {op_lad-span} 250.1n {op_lad+span})
Vheld_cmp held_cmp 0 pwl(0 {op_cmp} 150n {op_cmp} 150.1n {op_cmp-span} 250n {op_cmp-span} 250.1n {op_cmp+span})

.options method=gear reltol=1e-4

.control
* find where each load holds its drain
save iref_vga iref_pa iref_det iref_lad iref_cmp
tran 0.1n 150n
foreach name vga pa det lad cmp
  meas tran op_$name avg v(iref_$name) from=120n to=150n
end
alterparam op_vga = $&op_vga
alterparam op_pa = $&op_pa
alterparam op_det = $&op_det
alterparam op_lad = $&op_lad
alterparam op_cmp = $&op_cmp
reset

* step the held drains through the window
save i(vheld_vga) i(vheld_pa) i(vheld_det) i(vheld_lad) i(vheld_cmp)
tran 0.1n 350n
let worst_pct = 0
foreach name vga pa det lad cmp
  meas tran at_op avg i(vheld_$name) from=120n to=150n
  meas tran below avg i(vheld_$name) from=220n to=250n
  meas tran above avg i(vheld_$name) from=320n to=350n
  let drain_v = tran1.op_$name
  let headroom_mv = (vdd_v - drain_v)*1e3
  let current_ua = abs(at_op)*1e6
  let change_pct = max(abs(below/at_op - 1), abs(above/at_op - 1))*100
  echo "iref_{$name}_drain_v = $&drain_v"
  echo "iref_{$name}_headroom_mv = $&headroom_mv"
  echo "iref_{$name}_ua = $&current_ua"
  echo "iref_{$name}_comply_pct = $&change_pct"
  if change_pct > worst_pct
    let worst_pct = change_pct
  end
end
echo "comply_worst_pct = $&worst_pct"
.endc
.end
