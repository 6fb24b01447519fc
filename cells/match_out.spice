* Output T network
.subckt match_out pa_col rf_out vcc vss
+ lseries=30p lshunt=232p cs=2.61p

* Step from the collector to the feed node
xl_series pa_col mid coil l={lseries}   ; 5 ohm, with xl_shunt sets 30 ohm at the collector

* Feed the collector from vcc
xl_shunt mid vcc coil l={lshunt}   ; 41 ohm at 28 GHz, carries the stack current

* Block DC at the output
xc_block mid rf_out cap_cmim w={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6} l={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6}   ; 2 ohm at 28 GHz

* Add estimated wire loads
xw_mid mid vss cparasitic c=10f
xw_out rf_out vss cparasitic c=5f
.ends match_out
