Kalvar comparator edges on a slow detector ramp, no RF
.include ../cells/kalvar.spice
.model seq_logic d_cosim(simulation="$ROOT/build/seq/kalvar_seq_cosim.so" delay=10p)   ; the sequencer, built by make seq

* device under test
Xdut rf_in rf_out vcc vdd 0 pd adapt_en test_en tclk scan_out kalvar

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* logic inputs through their drivers
Vpd pd_drive 0 0
Rpd pd_drive pd 200
Vadapt adapt_drive 0 {vdd}
Radapt adapt_drive adapt_en 200
Vtest test_drive 0 0
Rtest test_drive test_en 200
Vclk clk_drive 0 0
Rclk clk_drive tclk 200
Cscan scan_out 0 10f

* no RF: both ports terminated
Rsrc rf_in 0 50
Rload rf_out 0 50

* Drive v_det through the sense follower's own output impedance
* The follower and its hold capacitor stay in place, and the drive stays open (1 Tohm)
* until that impedance is measured. v_det then ramps at 0.5 mV/ns from 20 mV below the
* release tap to 20 mV above the trip tap and back.
.param rdrive=1e12 offset=0 v_trip_rest=0.3 v_rel_rest=0.29
.param rate=0.5e6 margin=0.02 lead=5n tail=10n
.csparam rate={rate}
.csparam margin={margin}
.csparam lead={lead}
.csparam tail={tail}
.param v_low='v_rel_rest - margin + offset' v_high='v_trip_rest + margin + offset'
.param t_top='lead + (v_high - v_low)/rate' t_end='t_top + (v_high - v_low)/rate'
Vdrive drive 0 pwl(0 {v_low} {lead} {v_low} {t_top} {v_high} {t_end} {v_low} {t_end + tail} {v_low})
Rdrive drive xdut.v_det {rdrive}
Iprobe 0 xdut.v_det dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* read the taps at rest
op
let trip_rest = v(xdut.v_trip)
let rel_rest = v(xdut.v_rel)
let stop = lead + tail + 2 * (trip_rest - rel_rest + 2 * margin) / rate
set trip_rest = "$&trip_rest"
set rel_rest = "$&rel_rest"
set t_stop = "$&stop"

* measure the follower's output impedance at the operating point
ac lin 1 1e6 1e6
let drive_ohm = mag(v(xdut.v_det))
echo "slowramp: follower output impedance $&drive_ohm ohm, taps at rest $trip_rest V and $rel_rest V"

* drive through that impedance, offset by the sink's drop across it at the start level
alterparam rdrive = $&drive_ohm
alterparam v_trip_rest = $trip_rest
alterparam v_rel_rest = $rel_rest
reset
op
let drop = v(drive) - v(xdut.v_det)
alterparam offset = $&drop
reset
op
let drop = v(drive) - v(xdut.v_det)
echo "slowramp: drive drop $&drop V at the start level"
alterparam offset = $&drop
reset

* ramp up through the trip and back down through the release
save v(xdut.cmp) v(xdut.v_det) v(xdut.v_trip) v(xdut.v_rel) v(xdut.bias_hi)
tran 10p $t_stop 0 50p
wrdata slowramp.txt v(xdut.cmp) v(xdut.v_det) v(xdut.v_trip) v(xdut.v_rel) v(xdut.bias_hi)
.endc
.end
