* RF chain stage by stage on a slow ramp, default bias from the bias cell
.include corner.inc
.param bias_lo_level={vdd}
.include pa_chain.inc
.include pa_bias_cell.inc
.option method=gear reltol=1e-4 warn=1

* Available input power in dBm follows the envelope node: 2 ns flat, then 0.6 dB/ns.
venv envelope 0 pwl(0 -40 2n -40 50n -11.2)
bsrc src 0 v = 2*sqrt(2*50*1e-3*pow(10, v(envelope)/10))*sin(2*pi*28e9*time)
rsource src rf_in 50
rload rf_out 0 50
.save v(rf_in) v(vga_col) v(pa_base) v(pa_col) v(rf_out) v(pa_bias) v(xpa.mid) v(xpa.top) v(xvga.mid)
+ i(vprobe_col) i(vprobe_mid) i(vsupply_pa) i(vsupply_vga)

.control
op
let i_pa_ma = abs(i(vsupply_pa))*1e3
let i_vga_ma = abs(i(vsupply_vga))*1e3
echo "quiescent_pa_ma = $&i_pa_ma"
echo "quiescent_vga_ma = $&i_vga_ma"
echo "quiescent_pa_bias_v = $&v(pa_bias)"
tran 0.5p 50n 0 1p

* device voltages of the output stage
let vce_top = v(pa_col) - v(xpa.mid)
let vce_bot = v(xpa.mid)
let vbc_top = v(xpa.top) - v(pa_col)
let vce_vga = v(vga_col) - v(xvga.mid)
let i_base = i(vprobe_mid)
let i_stack = abs(i(vsupply_pa))
let i_vga = abs(i(vsupply_vga))

* output power in ten-cycle windows
let w0 = 2*pi*28e9
let tw = 10/28e9
let outc = v(rf_out)*cos(w0*time)
let outs = v(rf_out)*sin(w0*time)
let nw = floor(47e-9/tw)
let pout = vector(nw)
let n = 0
while n < nw
  let ta = 2e-9 + n*tw
  let tb = ta + tw
  meas tran mcos integ outc from=$&ta to=$&tb
  meas tran msin integ outs from=$&ta to=$&tb
  let pout[n] = 10*log10(((2*mcos/tw)^2 + (2*msin/tw)^2)/100*1e3)
  let n = n + 1
end

* pick the window at the envelope peak of -1 dBm tones (+5 dBm), and a small-signal one
* 4 ns into the ramp, where the networks have settled from the start
let k5 = -1
let n = 0
while n < nw
  if k5 lt 0
    if pout[n] ge 5
      let k5 = n
    end
  end
  let n = n + 1
end
if k5 lt 0
  echo "pa_stages: the ramp never reached +5 dBm"
  quit 1
end
let t_small = 2e-9 + 11*tw
let t_peak = 2e-9 + k5*tw
let p_peak = pout[k5]
echo "peak_window_pout_dbm = $&p_peak"

* DC shifts and least device voltages at the peak
let tb_small = t_small + tw
let tb_peak = t_peak + tw
foreach quantity v(pa_bias) i_base i_stack i_vga
  meas tran q0 avg $quantity from=$&t_small to=$&tb_small
  meas tran q1 avg $quantity from=$&t_peak to=$&tb_peak
  let shift = q1 - q0
  echo "peak_shift $quantity = $&shift (from $&q0)"
end
foreach quantity vce_top vce_bot vce_vga
  meas tran least min $quantity from=$&t_peak to=$&tb_peak
  echo "peak_least_$quantity = $&least"
end
meas tran most max vbc_top from=$&t_peak to=$&tb_peak
echo "peak_most_vbc_top = $&most"

* phasor of each node in both windows, on a uniform grid with a Hann taper
* The taper keeps each node's DC level out of the phasor. linearize starts a new plot, so the
* window starts cross into it as variables.
let i_small = floor(t_small/0.5p)
let i_peak = floor(t_peak/0.5p)
set i_small = "$&i_small"
set i_peak = "$&i_peak"
linearize v(rf_in) v(pa_base) v(pa_col) v(rf_out) vprobe_col#branch
let w0 = 2*pi*28e9
let span = floor(10/28e9/0.5p)
let i_small_end = $i_small + span
let i_peak_end = $i_peak + span
let hann = 1 - cos(2*pi*time[0,$&span]/(span*0.5p))
let t0 = time[$i_small,$&i_small_end]
let t1 = time[$i_peak,$&i_peak_end]
let x0 = v(rf_in)[$i_small,$&i_small_end]
let x1 = v(rf_in)[$i_peak,$&i_peak_end]
let small_rf_in = mean(x0*hann*cos(w0*t0)) - j(mean(x0*hann*sin(w0*t0)))
let peak_rf_in = mean(x1*hann*cos(w0*t1)) - j(mean(x1*hann*sin(w0*t1)))
let x0 = vprobe_col#branch[$i_small,$&i_small_end]
let x1 = vprobe_col#branch[$i_peak,$&i_peak_end]
let small_i_col = mean(x0*hann*cos(w0*t0)) - j(mean(x0*hann*sin(w0*t0)))
let peak_i_col = mean(x1*hann*cos(w0*t1)) - j(mean(x1*hann*sin(w0*t1)))
let x0 = v(pa_base)[$i_small,$&i_small_end]
let x1 = v(pa_base)[$i_peak,$&i_peak_end]
let small_pa_base = mean(x0*hann*cos(w0*t0)) - j(mean(x0*hann*sin(w0*t0)))
let peak_pa_base = mean(x1*hann*cos(w0*t1)) - j(mean(x1*hann*sin(w0*t1)))
let x0 = v(pa_col)[$i_small,$&i_small_end]
let x1 = v(pa_col)[$i_peak,$&i_peak_end]
let small_pa_col = mean(x0*hann*cos(w0*t0)) - j(mean(x0*hann*sin(w0*t0)))
let peak_pa_col = mean(x1*hann*cos(w0*t1)) - j(mean(x1*hann*sin(w0*t1)))
let x0 = v(rf_out)[$i_small,$&i_small_end]
let x1 = v(rf_out)[$i_peak,$&i_peak_end]
let small_rf_out = mean(x0*hann*cos(w0*t0)) - j(mean(x0*hann*sin(w0*t0)))
let peak_rf_out = mean(x1*hann*cos(w0*t1)) - j(mean(x1*hann*sin(w0*t1)))
let swing = 2*mag(peak_pa_col)
echo "peak_swing_pa_col_v = $&swing"
let swing = 2*mag(peak_pa_base)
echo "peak_swing_pa_base_v = $&swing"
let swing = 2*mag(peak_i_col)*1e3
echo "peak_swing_vga_col_ma = $&swing"

* compression and phase of each stage at the peak against small signal
* The VGA is judged as a transconductor into match_mid, since its collector voltage depends on the load.
let g_vga = (peak_i_col/peak_rf_in)/(small_i_col/small_rf_in)
let g_mid = (peak_pa_base/peak_i_col)/(small_pa_base/small_i_col)
let g_pa = (peak_pa_col/peak_pa_base)/(small_pa_col/small_pa_base)
let g_all = (peak_rf_out/peak_rf_in)/(small_rf_out/small_rf_in)
foreach stage vga mid pa all
  let am = db(g_$stage)
  let pm = cph(g_$stage)*180/pi
  echo "am_am_db_$stage = $&am"
  echo "am_pm_deg_$stage = $&pm"
end

.endc
.end
