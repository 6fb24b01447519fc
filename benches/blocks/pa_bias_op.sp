* Output stage bias from the bias cell
.include corner.inc
.param bias_lo_level={vdd}
.include pa_chain.inc
.include pa_bias_cell.inc
rsource rf_in 0 50
rload rf_out 0 50

.control
op

* reference and stack currents
let i_ref_pa_ua = -i(vmeas_ref)*1e6
let i_stack_ma = -i(vsupply_pa)*1e3
let i_vga_ma = -i(vsupply_vga)*1e3
let i_ref_vga_ua = @q.xvga.xd_main.qnpn13g2[ic]*1e6
let i_base_ua = i(vprobe_mid)*1e6
let ratio = i_stack_ma*1e3/i_ref_pa_ua
let beta = i_stack_ma*1e3/i_base_ua
echo "i_ref_pa_ua = $&i_ref_pa_ua"
echo "i_stack_ma = $&i_stack_ma"
echo "mirror_ratio = $&ratio"
echo "stack_beta = $&beta"
echo "i_vga_ma = $&i_vga_ma"
echo "i_ref_vga_main_ua = $&i_ref_vga_ua"
echo "v_pa_bias = $&v(pa_bias)"
echo "v_iref_pa = $&v(iref_pa)"
echo "v_eref = $&v(xpa.eref)"
echo "v_pa_mid = $&v(xpa.mid)"
echo "v_vga_bias = $&v(vga_bias)"
.endc
.end
