* VGA bias step and wake
.include corner.inc
.include pa_chain.inc
.include ../../cells/bias.spice
.option method=gear reltol=1e-4

* two tones at rf_in, scaled below for about -1 dBm each at rf_out
.param tone_amp=10m tone_on=1 pd_start=0 t_up=1n t_down=3.5n
.param atone='tone_on*tone_amp'
vtone_a tone_a 0 dc 0 ac 1 sin(0 {atone} 28.0e9)
vtone_b tone_b tone_a dc 0 sin(0 {atone} 28.1e9)
rsource tone_b rf_in 50
rload rf_out 0 50

* supplies
vdd vdd 0 dc {vdd}

* power-down buffers as in the glue
vpd pd_src 0 pwl(0 {pd_start} 1n {pd_start} 1.05n 0)
rpd pd_src pd 100
xpd_buffer pd_int pd vdd 0 sg13g2_buf_4
xpd_invert pdb_int pd vdd 0 sg13g2_inv_4
xw_pd_int pd_int 0 cparasitic c=20f
xw_pdb_int pdb_int 0 cparasitic c=20f

* bias block with stand-in loads on the outputs the chain does not use
xbias vcc vdd 0 pd_int pdb_int iref_vga iref_pa iref_det iref_lad iref_cmp bias
rdet iref_det 0 12k
rlad iref_lad 0 35k
rcmp iref_cmp 0 12k

* comparator edge through the glue gates
vcmp cmp_src 0 pwl(0 0 {t_up} 0 {t_up+50p} {vdd} {t_down} {vdd} {t_down+50p} 0)
rcmp_src cmp_src cmp 100
vadapt adapt_src 0 dc {vdd}
radapt adapt_src adapt_en 100
xbias_lo bias_lo cmp adapt_en vdd 0 sg13g2_nand2_2
xbias_hi bias_hi pd_int bias_lo vdd 0 sg13g2_nor2_2
xw_bias_lo bias_lo 0 cparasitic c=10f

.control
* Set the tone amplitude from the small-signal gain
ac lin 1 28e9 28e9
let amp = 2*sqrt(2*50*1e-3*10^(-0.1))/abs(2*v(rf_out))
set amp_value = "$&amp"
destroy all

* wake from power-down without tones
alterparam tone_on=0
alterparam pd_start={vdd}
alterparam t_up=60n
alterparam t_down=70n
reset
save v(vga_bias) v(pd_int) i(vprobe_col)
tran 5p 40n 0 5p
let mid_level = @vdd[dc]/2
meas tran t_release when v(pd_int)=mid_level fall=1
meas tran vb_final avg v(vga_bias) from=35n to=40n
meas tran ic_final avg i(vprobe_col) from=35n to=40n
* Count vga_bias settled within 2 mV, about 5% of the stage current
let vb_near = vb_final - 0.002
let ic_near = 0.9*ic_final
meas tran t_vb when v(vga_bias)=vb_near rise=1
meas tran t_ic when i(vprobe_col)=ic_near fall=1
let wake_vga_bias_ns = (t_vb - t_release)*1e9
let wake_ic_ns = (t_ic - t_release)*1e9
let ic_final_ma = -ic_final*1e3
echo "vga_bias_final_v = $&vb_final"
echo "wake_vga_bias_ns = $&wake_vga_bias_ns"
echo "wake_ic90_ns = $&wake_ic_ns"
echo "wake_ic_final_ma = $&ic_final_ma"
destroy all

* frozen bias under the tones, the reference for the step
alterparam tone_on=1
alterparam tone_amp=$amp_value
alterparam pd_start=0
alterparam t_up=60n
alterparam t_down=70n
reset
save i(vprobe_col) v(rf_out)
tran 0.2790p 6n 0 0.2790p
linearize

* Take the tone level from the power near the envelope peak
let rf_out_sq = v(rf_out)^2
meas tran pout_ms avg rf_out_sq from=0.2n to=1n
let w = 2*pi*50e6
let envelope_ms = 0.5 + (sin(2*w*1n) - sin(2*w*0.2n))/(4*w*0.8n)
let rf_out_dbm_per_tone = 10*log10(pout_ms/(4*envelope_ms)/50/1e-3)
echo "rf_out_dbm_per_tone = $&rf_out_dbm_per_tone"

* Average the collector current over one carrier period, centred on each point
let period = 1/28e9
let q = integ(-i(vprobe_col))
let n = length(q)
let half = 64
let dt = period/(2*half)
let icavg_frozen = (q[2*half,n-1] - q[0,n-2*half-1])/period
set frozen = $curplot

* same run with the comparator edges
alterparam t_up=1n
alterparam t_down=3.5n
reset
save bias_lo cmp i(vprobe_col)
tran 0.2790p 6n 0 0.2790p
linearize
let period = 1/28e9
let half = 64
let dt = period/(2*half)
let mid_level = @vdd[dc]/2
meas tran t_lo_fall when v(bias_lo)=mid_level fall=1
meas tran t_lo_rise when v(bias_lo)=mid_level rise=1
meas tran t_cmp_rise when v(cmp)=mid_level rise=1
meas tran t_cmp_fall when v(cmp)=mid_level fall=1

* Subtract the frozen run, which removes the envelope ripple of the collector current
let q = integ(-i(vprobe_col))
let n = length(q)
let icavg = (q[2*half,n-1] - q[0,n-2*half-1])/period
let delta = icavg - {$frozen}.icavg_frozen
let tavg = time[half,n-half-1]
let m = length(delta)

* Find the levels either side of each edge
let ic_default = mean({$frozen}.icavg_frozen[floor(0.5n/dt),floor(0.95n/dt)])
let d_before = mean(delta[floor(0.5n/dt),floor(0.95n/dt)])
let d_max = mean(delta[floor(3.0n/dt),floor(3.45n/dt)])
let d_back = mean(delta[floor(5.5n/dt),floor(5.9n/dt)])
let level_up = d_before + 0.9*(d_max - d_before)
let level_down = d_max - 0.9*(d_max - d_back)

* Scan for the first 90% crossing after each edge
let i = floor(0.95n/dt)
while delta[i] < level_up
  let i = i + 1
  if i >= m - 1
    break
  end
end
let t_up90 = tavg[i-1] + (level_up - delta[i-1])/(delta[i] - delta[i-1])*dt
let i = floor(3.45n/dt)
while delta[i] > level_down
  let i = i + 1
  if i >= m - 1
    break
  end
end
let t_down90 = tavg[i-1] + (level_down - delta[i-1])/(delta[i] - delta[i-1])*dt

* Report against the bias_lo and cmp edges
let step_up_ps = (t_up90 - t_lo_fall)*1e12
let step_down_ps = (t_down90 - t_lo_rise)*1e12
let step_up_from_cmp_ps = (t_up90 - t_cmp_rise)*1e12
let step_down_from_cmp_ps = (t_down90 - t_cmp_fall)*1e12
let ic_default_ma = ic_default*1e3
let ic_step_ma = (d_max - d_before)*1e3
let mirror_ratio = 1 + (d_max - d_before)/ic_default
echo "ic_default_ma = $&ic_default_ma"
echo "ic_step_ma = $&ic_step_ma"
echo "mirror_ratio = $&mirror_ratio"
echo "step_up_ps = $&step_up_ps"
echo "step_down_ps = $&step_down_ps"
echo "step_up_from_cmp_ps = $&step_up_from_cmp_ps"
echo "step_down_from_cmp_ps = $&step_down_from_cmp_ps"
.endc
.end
