* Kalvar bias cell, wake from power-down
.include corner.inc
.include ../../cells/bias.spice
.include ../../cells/glue.spice

* load each output like its consumer
.subckt consumers vga pa det cmp lad vss
Xvga1 vga vga vss vss npn13G2 Nx=1
Xvga2 vga vga vss vss npn13G2 Nx=1
Xvga3 vga vga vss vss npn13G2 Nx=1
Xvga4 vga vga vss vss npn13G2 Nx=1
Xvga5 vga vga vss vss npn13G2 Nx=1
Xvga6 vga vga vss vss npn13G2 Nx=1
Xvga_cap vga vss cap_cmim w=51.6u l=51.6u
Xpa1 pa pa vss vss npn13G2 Nx=1
Xpa2 pa pa vss vss npn13G2 Nx=1
Xpa_cap pa vss cap_cmim w=51.6u l=51.6u
Xdet det det vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xcmp cmp cmp vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xladder lad ladder_bottom vss rppd w=1u l=19u b=0
Vladder ladder_bottom vss 0.6
.ends consumers

* apply the supplies
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vss vss 0 0

* release pd at 20 ns through a driver resistance
Vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rpd pd_source pd_pin 100

* drive the power-down nets from the glue
Xglue pd_pin vss vss vss vss bias_hi bias_lo pd_int pdb_int gclk seq_enable vss vss vss vss vss vss force_en sel0 sel1 sel2 sel3 scan_out vdd vss glue

* add the other switch gates
Xpd_gate1 vss pd_int vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xpd_gate2 vss pd_int vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xpd_gate3 vss pd_int vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xpdb_gate vss pdb_int vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.7u pd=10.7u

Xbias vcc vdd vss pd_int pdb_int out_vga out_pa out_det out_lad out_cmp bias

* probe the load currents
Vprobe_vga out_vga load_vga 0
Vprobe_pa out_pa load_pa 0
Vprobe_det out_det load_det 0
Vprobe_lad out_lad load_lad 0
Vprobe_cmp out_cmp load_cmp 0
Xload load_vga load_pa load_det load_cmp load_lad vss consumers

.options method=gear reltol=1e-4

.control
save i(vprobe_vga) i(vprobe_pa) i(vprobe_det) i(vprobe_lad) i(vprobe_cmp) pd_int vdd xbias.mirror_gate xbias.vbe_gate xbias.cascode_top xbias.vbe_sense xbias.start_sense xbias.cascode_gate
tran 5p 150n

* take time zero at pd_int half-swing
meas tran v_dd avg vdd from=0 to=10n
let half = v_dd/2
let t_release = -1
meas tran t_release when pd_int=half fall=1

* find the last exit from the 5 % band
foreach name vga pa det lad cmp
  meas tran final avg i(vprobe_$name) from=130n to=150n
  let band = abs(i(vprobe_$name)/final - 1) - 0.05
  let t_settle = -1
  meas tran t_settle when band=0 fall=last
  let wake_ns = (t_settle - t_release)*1e9
  if t_settle < 0
    let wake_ns = 1e9
  end
  echo "wake_{$name}_ns = $&wake_ns"
  meas tran peak max i(vprobe_$name) from=20n to=60n
  let overshoot_pct = (peak/final - 1)*100
  echo "overshoot_{$name}_pct = $&overshoot_pct"
end

* check internal nodes against vdd
let highest = 0
foreach node mirror_gate vbe_gate cascode_top vbe_sense start_sense cascode_gate
  meas tran top max v(xbias.$node) from=15n to=60n
  if top > highest
    let highest = top
  end
end
let above_vdd_mv = (highest - v_dd)*1e3
echo "max_node_above_vdd_mv = $&above_vdd_mv"
.endc
.end
