* RF chain operating point
.include corner.inc
.param bias_lo_level={vdd}
.include pa_chain.inc
.include rf_static.inc
rsource rf_in 0 50
rload rf_out 0 50

.control
* list both bias states, default first as loaded
foreach pass 1 2
  set state = default
  if $pass = 2
    set state = max
    alter vbias_lo dc = 0
  end
  op

  * supply currents and mirror nodes
  let i_vga = i(vsupply_vga)*1e3
  let i_pa = i(vsupply_pa)*1e3
  echo "i_vga_ma_$state = $&i_vga"
  echo "i_pa_ma_$state = $&i_pa"
  let v_irv = v(iref_vga)
  let v_irp = v(iref_pa)
  let vb = v(vga_bias)
  let pb = v(pa_bias)
  echo "v_iref_vga_$state = $&v_irv"
  echo "v_iref_pa_$state = $&v_irp"
  echo "v_vga_bias_$state = $&vb"
  echo "v_pa_bias_$state = $&pb"

  * reference split in the VGA mirror
  let i_main = @q.xvga.xd_main.qnpn13g2[ic]*1e6
  let i_share = @q.xvga.xd_share.qnpn13g2[ic]*1e6
  let v_share_drive = v(bias_hi)
  echo "i_ref_main_ua_$state = $&i_main"
  echo "i_ref_share_ua_$state = $&i_share"
  echo "v_share_drive_$state = $&v_share_drive"

  * Vce and Vbc of every HBT
  let q1ce = v(xvga.mid)
  let q1bc = v(vga_base) - v(xvga.mid)
  let q2ce = v(vga_col) - v(xvga.mid)
  let q2bc = v(xvga.top) - v(vga_col)
  let q3ce = v(xpa.mid)
  let q3bc = v(pa_base) - v(xpa.mid)
  let q4ce = v(pa_col) - v(xpa.mid)
  let q4bc = v(xpa.top) - v(pa_col)
  let dshce = v(vga_bias) - v(xvga.eshare)
  let dpce = v(pa_bias) - v(xpa.eref)
  echo "vce_vga_bottom_$state = $&q1ce"
  echo "vbc_vga_bottom_$state = $&q1bc"
  echo "vce_vga_top_$state = $&q2ce"
  echo "vbc_vga_top_$state = $&q2bc"
  echo "vce_pa_bottom_$state = $&q3ce"
  echo "vbc_pa_bottom_$state = $&q3bc"
  echo "vce_pa_top_$state = $&q4ce"
  echo "vbc_pa_top_$state = $&q4bc"
  echo "vce_vga_ref_main_$state = $&vb"
  echo "vce_vga_ref_share_$state = $&dshce"
  echo "vce_pa_ref_$state = $&dpce"
end
.endc
.end
