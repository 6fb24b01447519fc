* RF chain operating point
.include corner_tt.inc
.param bias_lo_level={vdd}
.include rf_chain.inc
.include rf_static.inc
rsource rf_in 0 50
rload rf_out 0 50

.control
foreach state 1.2 0
  alter vbias_lo dc = $state
  op
  echo "bias_lo $state"
  let i_vga = i(vsupply_vga)*1e3
  let i_pa = i(vsupply_pa)*1e3
  echo "  vcc current mA: vga $&i_vga pa_out $&i_pa"
  let v_irv = v(iref_vga)
  let v_irp = v(iref_pa)
  echo "  iref pins V: iref_vga $&v_irv (0.4 mA) iref_pa $&v_irp (0.5 mA)"
  let vb = v(vga_bias)
  let pb = v(pa_bias)
  echo "  mirror nodes V: vga_bias $&vb pa_bias $&pb"
  * Vce and Vbc of every HBT
  let q1ce = v(xvga.mid)
  let q1bc = v(vga_base) - v(xvga.mid)
  let q2ce = v(vga_col) - v(xvga.mid)
  let q2bc = v(xvga.top) - v(vga_col)
  let q3ce = v(xpa.mid)
  let q3bc = v(pa_base) - v(xpa.mid)
  let q4ce = v(pa_col) - v(xpa.mid)
  let q4bc = v(xpa.top) - v(pa_col)
  let dvce = v(vga_bias) - v(xvga.eref)
  let desw = v(vga_bias) - v(xvga.esw)
  let dpce = v(pa_bias) - v(xpa.eref)
  echo "  vga bottom Vce $&q1ce Vbc $&q1bc"
  echo "  vga top    Vce $&q2ce Vbc $&q2bc"
  echo "  pa bottom  Vce $&q3ce Vbc $&q3bc"
  echo "  pa top     Vce $&q4ce Vbc $&q4bc"
  echo "  vga reference diodes Vce $&dvce (switched one $&desw), Vbc 0"
  echo "  pa reference diodes Vce $&dpce, Vbc 0"
end
.endc
.end
