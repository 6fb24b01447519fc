* Kalvar bias cell, start-up from a 100 ns supply ramp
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

* ramp both supplies from zero, pd held low
Vdd vdd 0 pwl(0 0 100n {vdd})
Vcc vcc 0 pwl(0 0 100n {vcc})
Vss vss 0 0
Rpd pd_pin vss 100

Xglue pd_pin vss vss vss vss bias_hi bias_lo pd_int pdb_int gclk seq_enable vss vss vss vss vss vss force_en sel0 sel1 sel2 sel3 scan_out vdd vss glue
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
save i(vprobe_vga) i(vprobe_pa) i(vprobe_det) i(vprobe_lad) i(vprobe_cmp)
tran 0.1n 2u 0 1n

* find the last exit from the 5 % band, counted from the start of the ramp
set worst = 0
foreach name vga pa det lad cmp
  meas tran final avg i(vprobe_$name) from=1.8u to=2u
  let band = abs(i(vprobe_$name)/final - 1) - 0.05
  let t_settle = -1
  meas tran t_settle when band=0 fall=last
  let settle_ns = t_settle*1e9
  if t_settle < 0
    let settle_ns = 1e9
  end
  echo "settle_{$name}_ns = $&settle_ns"
  let final_ua = final*1e6
  echo "final_{$name}_ua = $&final_ua"
  if settle_ns > $worst
    set worst = $&settle_ns
  end
end
echo "settle_ns = $worst"
.endc
.end
