Kalvar bias loops, loop gain and step response
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* powered up, adaptation on, no RF
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f
Rsrc rf_in 0 50
Rload rf_out 0 50

* inject beside each loop probe
Icore 0 xdut.xbias.mirror_gate dc 0 ac 0
Ivbe 0 xdut.xbias.vbe_drive dc 0 ac 0

* step 20 uA into the core base at 20 ns
Istep 0 xdut.xbias.core_base dc 0 pwl(0 0 20n 0 20.2n 20u)

.control
* break the core loop at the mirror gate; Tian's method takes a voltage run through the probe, then a current run beside it
alter v.xdut.xbias.vcore_probe acmag = 1
ac dec 40 10k 10g
set voltage_run = $curplot
alter v.xdut.xbias.vcore_probe acmag = 0
alter icore acmag = 1
ac dec 40 10k 10g
alter icore acmag = 0
let v_voltage = {$voltage_run}.v(xdut.xbias.mirror_gate)
let i_voltage = {$voltage_run}.i(v.xdut.xbias.vcore_probe)
let v_current = v(xdut.xbias.mirror_gate)
let i_current = i(v.xdut.xbias.vcore_probe)
let return_ratio = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
let gain_db = db(return_ratio)
let phase_deg = 180/pi*cph(return_ratio)
meas ac core_unity_hz when gain_db=0 fall=1
meas ac core_unity_phase find phase_deg when gain_db=0 fall=1
let dc_gain_db = gain_db[0]
let unity_mhz = core_unity_hz/1e6
let phase_margin_deg = 180 + core_unity_phase
echo "dc_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* break the ladder's Vbe/R loop at its drive gate
alter v.xdut.xbias.vvbe_probe acmag = 1
ac dec 40 10k 10g
set voltage_run = $curplot
alter v.xdut.xbias.vvbe_probe acmag = 0
alter ivbe acmag = 1
ac dec 40 10k 10g
alter ivbe acmag = 0
let v_voltage = {$voltage_run}.v(xdut.xbias.vbe_drive)
let i_voltage = {$voltage_run}.i(v.xdut.xbias.vvbe_probe)
let v_current = v(xdut.xbias.vbe_drive)
let i_current = i(v.xdut.xbias.vvbe_probe)
let return_ratio = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
let gain_db = db(return_ratio)
let phase_deg = 180/pi*cph(return_ratio)
meas ac vbe_unity_hz when gain_db=0 fall=1
meas ac vbe_unity_phase find phase_deg when gain_db=0 fall=1
let vbe_dc_gain_db = gain_db[0]
let vbe_unity_mhz = vbe_unity_hz/1e6
let vbe_phase_margin_deg = 180 + vbe_unity_phase
echo "vbe_dc_gain_db = $&vbe_dc_gain_db"
echo "vbe_unity_mhz = $&vbe_unity_mhz"
echo "vbe_phase_margin_deg = $&vbe_phase_margin_deg"

* step 20 uA into the core base and time the mirror gate
save xdut.xbias.mirror_gate
tran 20p 80n 0 50p
meas tran gate_before avg xdut.xbias.mirror_gate from=15n to=20n
meas tran gate_after avg xdut.xbias.mirror_gate from=70n to=80n
meas tran gate_low min xdut.xbias.mirror_gate from=20n to=70n
let step_overshoot_pct = 100*(gate_after - gate_low)/(gate_before - gate_after)
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
