* Variable-gain cascode
.subckt vga vga_base vga_bias vga_col vcc vss iref_vga bias_lo bias_hi pd_int
+ rshare=1.15k cbyp=0.2p ctrim=7.26f wtrim=4u

* The cell is drawn (layout/vga.tcl), so it carries no estimated wire loads: extraction gives them.
* Keep every size here equal to the layout's, since LVS compares against this netlist.

* Stack the cascode pair from single-emitter devices
* The kit draws one emitter a cell, so every emitter is its own instance with its own mismatch.
xq_bot1 mid vga_base vss vss npn13G2 Nx=1   ; eleven emitters at the reference density, 4 mA
xq_bot2 mid vga_base vss vss npn13G2 Nx=1
xq_bot3 mid vga_base vss vss npn13G2 Nx=1
xq_bot4 mid vga_base vss vss npn13G2 Nx=1
xq_bot5 mid vga_base vss vss npn13G2 Nx=1
xq_bot6 mid vga_base vss vss npn13G2 Nx=1
xq_bot7 mid vga_base vss vss npn13G2 Nx=1
xq_bot8 mid vga_base vss vss npn13G2 Nx=1
xq_bot9 mid vga_base vss vss npn13G2 Nx=1
xq_bot10 mid vga_base vss vss npn13G2 Nx=1
xq_bot11 mid vga_base vss vss npn13G2 Nx=1
xq_top1 vga_col top mid vss npn13G2 Nx=1   ; eight emitters keep the collector load tuned
xq_top2 vga_col top mid vss npn13G2 Nx=1
xq_top3 vga_col top mid vss npn13G2 Nx=1
xq_top4 vga_col top mid vss npn13G2 Nx=1
xq_top5 vga_col top mid vss npn13G2 Nx=1
xq_top6 vga_col top mid vss npn13G2 Nx=1
xq_top7 vga_col top mid vss npn13G2 Nx=1
xq_top8 vga_col top mid vss npn13G2 Nx=1

* Tie the top base to vcc through ballast and bypass
xr_top vcc top vss rsil w=1u l=26u   ; 190 ohm ballast, mV of drop
xc_top top vss cap_cmim w=26u l=26u   ; 1 pF, grounds the cascode base at 28 GHz

* Take the reference current from the bias block
xr_feed iref_vga vga_bias vss rsil w=2u l=4u   ; 18 ohm, keeps the pin under vdd - 0.15 V

* Mirror by emitter count alone
* The reference has no emitter resistor, so the mirror node stays near 100 ohm and settles in about 0.2 ns.
* A larger reference against proportionally more stage emitters would halve their density and
* retune the input, so one emitter still sets the stage current. The layout puts it in the middle
* of the stage row.
xd_main vga_bias vga_bias vss vss npn13G2 Nx=1   ; 0.36 to 0.39 mA, bottom device density

* Divert part of the reference while bias_hi is low
* bias_hi drives the share resistor from the glue's NOR gate. Raising it reverse-biases xd_share
* at once, where an open switch below the resistor let its emitter float up on a dying current
* and stretched the step to 0.25 ns.
xd_share vga_bias vga_bias eshare vss npn13G2 Nx=1   ; share of about 8%, less what the sink returns
xr_share eshare bias_hi vss rppd w=1u l={(rshare-70)/260*1e-6}   ; 4.15 um, sets the share with the gate's NMOS

* Take part of the step back at maximum bias, more on a fast die than a slow one
* The sink's gate sits at 0.62 of bias_hi, so its current follows the NMOS threshold and vdd:
* 4 to 5 uA on the slow process at 1.08 V, 9 uA at tt and 12 to 18 uA on the fast process at
* 1.32 V. A slow die keeps more of the share step, because its output stage compresses earlier.
xr_gate_top bias_hi gsink vss rppd w=0.5u l=17.54u   ; 9.1 kohm
xr_gate_bottom1 gsink gate_split vss rppd w=0.5u l=14.31u   ; two of 7.45 kohm fold beside the top one
xr_gate_bottom2 gate_split vss vss rppd w=0.5u l=14.31u   ; 50 uA from bias_hi at maximum bias in all
xm_sink vga_bias gsink vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long channel keeps the fast-cold step above 0.35 dB

* Bypass the mirror node and clamp it in power-down
xc_bias vga_bias vss cap_cmim w={sqrt(cbyp/1.5e-15)*1e-6} l={sqrt(cbyp/1.5e-15)*1e-6}   ; grounds the shunt coil, retuned with it
xm_pd vga_bias pd_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch out the input trim capacitor at maximum bias
* The trim capacitor gives the step about 1.6 degrees of phase lead at tt (extracted) on purpose:
* the output stage lags at the envelope peak, and a phase-neutral step leaves that AM-PM.
* It also gives most of the gain step, so the share resistor only trims it.
xc_trim vga_base trim cap_cmim w={sqrt(ctrim/1.5e-15)*1e-6} l={sqrt(ctrim/1.5e-15)*1e-6}   ; 2.2 um square, near the kit's 2 um least MIM
xm_trim trim bias_lo vss vss sg13_lv_nmos w={wtrim} l=0.13u ng=1 as={wtrim*0.34u} ad={wtrim*0.34u} ps={2*wtrim+0.68u} pd={2*wtrim+0.68u}

.ends vga
