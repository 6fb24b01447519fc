* RF chain ring-down after current kicks on internal nodes
.include corner_tt.inc
.param bias_lo_level={vdd}
.include rf_chain.inc
.include rf_static.inc
.option method=gear reltol=1e-4
rsource rf_in 0 50
rload rf_out 0 50

* 2 ps kicks of 1 mA into each internal RF node
ikick_vb 0 vga_base pulse(0 1m 0.2n 1p 1p 2p 1)
ikick_vt 0 xvga.top pulse(0 1m 0.2n 1p 1p 2p 1)
ikick_vc 0 vga_col pulse(0 1m 0.2n 1p 1p 2p 1)
ikick_pb 0 pa_base pulse(0 1m 0.2n 1p 1p 2p 1)
ikick_pt 0 xpa.top pulse(0 1m 0.2n 1p 1p 2p 1)
ikick_pc 0 pa_col pulse(0 1m 0.2n 1p 1p 2p 1)
.save v(vga_col) v(pa_col) v(xvga.top) v(xpa.top) v(vga_base) v(pa_base) v(xvga.mid) v(xpa.mid)

.control
* kick both bias states, default first as loaded
foreach pass 1 2
  if $pass = 2
    alter vbias_lo dc = 0
  end
  tran 0.25p 6n 0 0.25p
  foreach node vga_col pa_col xvga.top xpa.top vga_base pa_base xvga.mid xpa.mid
    meas tran vend avg v($node) from=5.5n to=6n
    let dev = abs(v($node) - vend)
    meas tran early max dev from=0.3n to=1.3n
    meas tran late max dev from=5n to=6n
    if $pass = 1
      echo "ring_early_v_default_$node = $&early"
      echo "ring_late_v_default_$node = $&late"
    else
      echo "ring_early_v_max_$node = $&early"
      echo "ring_late_v_max_$node = $&late"
    end
  end
end
.endc
.end
