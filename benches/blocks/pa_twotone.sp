* RF chain two-tone IMD3 at default bias, -1 dBm tones at rf_out
.include corner.inc
.param bias_lo_level={vdd}
.include pa_chain.inc
.include pa_bias_cell.inc
.option method=gear reltol=1e-4 warn=1

* Tones at 28.0 and 28.1 GHz, windowed between the envelope nulls at 5 and 15 ns
.param tone_peak=10m
btone src 0 v = tone_peak*(sin(2*pi*28e9*time) + sin(2*pi*28.1e9*time))
vac src src_ac dc 0 ac 1
rsource src_ac rf_in 50
rload rf_out 0 50

.control
set wr_singlescale
set wr_vecnames

* first source level from the small-signal gain
ac lin 1 28e9 28e9
let peak = 2*sqrt(2*50*1e-3*10^(-0.1))/abs(2*v(rf_out))
set peak_value = "$&peak"

* rescale once to the target tone level, then measure
foreach pass 0 1
  alterparam tone_peak = $peak_value
  reset
  save v(rf_out) v(vga_col) v(pa_base) v(pa_col)
  tran 0.5p 16.5n 0 1p
  linearize v(rf_out) v(vga_col) v(pa_base) v(pa_col)
  let t_window = time[10000,29999]

  * rescale the source from the output tones
  let v_window = v(rf_out)[10000,29999]
  let tone_lo = sqrt(mean(v_window*cos(2*pi*28e9*t_window))^2 + mean(v_window*sin(2*pi*28e9*t_window))^2)
  let tone_hi = sqrt(mean(v_window*cos(2*pi*28.1e9*t_window))^2 + mean(v_window*sin(2*pi*28.1e9*t_window))^2)
  let tone_dbm = 10*log10((2*tone_lo)^2/100*1e3)
  echo "tone_dbm_pass$pass = $&tone_dbm"
  let peak = $peak_value*sqrt(2*50*1e-3*10^(-0.1))/(tone_lo + tone_hi)
  set peak_value = "$&peak"

  * worse sideband at each node
  if $pass eq 1
    foreach node rf_out vga_col pa_base pa_col
      let v_window = v($node)[10000,29999]
      let tone_lo = sqrt(mean(v_window*cos(2*pi*28e9*t_window))^2 + mean(v_window*sin(2*pi*28e9*t_window))^2)
      let tone_hi = sqrt(mean(v_window*cos(2*pi*28.1e9*t_window))^2 + mean(v_window*sin(2*pi*28.1e9*t_window))^2)
      let im_lo = sqrt(mean(v_window*cos(2*pi*27.9e9*t_window))^2 + mean(v_window*sin(2*pi*27.9e9*t_window))^2)
      let im_hi = sqrt(mean(v_window*cos(2*pi*28.2e9*t_window))^2 + mean(v_window*sin(2*pi*28.2e9*t_window))^2)
      let imd3 = 20*log10(max(im_lo/tone_lo, im_hi/tone_hi))
      echo "imd3_dbc_$node = $&imd3"
    end
  end
end
.endc
.end
