* RF chain S-parameters and stability
.include corner_tt.inc
.param bias_lo_level={vdd}
.include rf_chain.inc
.include rf_static.inc
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
let f0 = 28e9

* run both bias states over the stability band
foreach state 1.2 0
  alter vbias_lo dc = $state
  sp lin 1100 0.1e9 110e9
  let dd = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(dd)^2)/(2*mag(s_1_2*s_2_1))
  let b1 = 1 + mag(s_1_1)^2 - mag(s_2_2)^2 - mag(dd)^2
  let kmin = vecmin(k)
  let b1min = vecmin(b1)
  let n0 = 279
  let g = db(s_2_1[n0])
  let ph = cph(s_2_1[n0])*180/pi
  let r11 = db(s_1_1[n0])
  let r22 = db(s_2_2[n0])
  let fchk = frequency[n0]
  echo "f $&fchk bias_lo $state s21_db $&g phase_deg $&ph s11_db $&r11 s22_db $&r22 k_min $&kmin b1_min $&b1min"
  ac lin 1 28e9 28e9
  let pin_in = 0.5*real(v(rf_in)*conj(-i(vport1)))
  let pout_in = 0.5*real(v(vga_base)*conj(i(vprobe_in)))
  let pin_mid = 0.5*real(v(vga_col)*conj(i(vprobe_col)))
  let pout_mid = 0.5*real(v(pa_base)*conj(i(vprobe_mid)))
  let pin_out = 0.5*real(v(pa_col)*conj(i(vprobe_pa)))
  let pout_out = 0.5*mag(v(rf_out))^2/50
  let loss_in = db(pout_in/pin_in)/2
  let loss_mid = db(pout_mid/pin_mid)/2
  let loss_out = db(pout_out/pin_out)/2
  let zcol = v(out_in)/i(vprobe_pa)
  let rez = real(zcol)
  let imz = imag(zcol)
  let rpar = 1/real(1/zcol)
  let vin = mag(v(rf_in))
  echo "  bias_lo $state losses dB: match_in $&loss_in match_mid $&loss_mid match_out $&loss_out (|v(rf_in)| $&vin)"
  echo "  bias_lo $state Z into match_out at pa_col: re $&rez im $&imz ohm, parallel R $&rpar ohm"
end
.endc
.end
