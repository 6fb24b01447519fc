* Input T network
.subckt match_in rf_in vga_base vga_bias vss
+ cs=494f lsh=162p lse=256p
* Block DC at the input, feed the base from the mirror node
xc_block rf_in mid cap_cmim w={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6} l={(sqrt(0.0256+6*cs*1e15)-0.16)/3*1e-6}
xl_shunt mid vga_bias coil l={lsh}
xl_series mid vga_base coil l={lse}

* Add estimated wire load
xw_mid mid vss cparasitic c=10f
.ends match_in
