* Interstage T network
.subckt match_mid vga_col pa_base pa_bias vcc vss
+ lcol=940p cs=1.06p lsh=300p lse=142p

* Feed the VGA collector
xl_feed vga_col vcc coil l={lcol}   ; 165 ohm at 28 GHz, carries the VGA current

* Block DC, feed the PA base from its mirror node
xc_block vga_col mid cap_cmim w={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6} l={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6}   ; 5 ohm at 28 GHz
* Keep the shunt coil large, so little of the VGA current bypasses the output stage's base.
* At 126 pH the VGA saw about 6 ohm, and at the slow corners its collector current peaked at 1.3 to
* 1.5 times its DC with -1 dBm tones, which compressed it.
xl_shunt mid pa_bias coil l={lsh}   ; 53 ohm, carries the base current
xl_series mid pa_base coil l={lse}   ; 25 ohm, with xl_shunt sets the base match

* Add estimated wire load
xw_mid mid vss cparasitic c=10f
.ends match_mid
