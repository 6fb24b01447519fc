* Variable-gain cascode
.subckt vga vga_base vga_bias vga_col vcc vss iref_vga bias_lo pd_int
+ nq=8 rdeg=131 wstep=2u cbyp=1p ctrim=2.1f wtrim=1u

* Stack the cascode pair
xq_bot mid vga_base vss vss npn13G2 Nx={nq}
xq_top vga_col top mid vss npn13G2 Nx={nq}

* Tie the top base to vcc through ballast and bypass
xr_top vcc top vss rsil w=1u l=26u
xc_top top vss cap_cmim w=26u l=26u

* Take the reference current from the bias block
xr_feed iref_vga vga_bias vss rsil w=2u l=4u

* Split the reference diode, one emitter switched out when bias_lo is low
xd1 vga_bias vga_bias eref vss npn13G2 Nx=1
xd2 vga_bias vga_bias eref vss npn13G2 Nx=1
xd3 vga_bias vga_bias eref vss npn13G2 Nx=1
xd4 vga_bias vga_bias esw vss npn13G2 Nx=1
xm_step esw bias_lo eref vss sg13_lv_nmos w={wstep} l=0.13u ng=2 as={wstep*0.17e-6} ad={wstep*0.17e-6} ps={wstep+0.68e-6} pd={wstep+0.68e-6}

* Set the mirror ratio with a shared emitter resistor
* The reference runs at a lower current density than the stage, so the ratio rests on the
* drop across this resistor and holds over temperature only with a PTAT reference current.
xr_deg eref vss vss rsil w=2u l={(rdeg-4.5)*2/7*1e-6}

* Bypass the mirror node and clamp it in power-down
xc_bias vga_bias vss cap_cmim w={sqrt(cbyp/1.5e-15)*1e-6} l={sqrt(cbyp/1.5e-15)*1e-6}
xm_pd vga_bias pd_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Switch out the input trim capacitor at maximum bias
xc_trim vga_base trim cap_cmim w={sqrt(ctrim/1.5e-15)*1e-6} l={sqrt(ctrim/1.5e-15)*1e-6}
xm_trim trim bias_lo vss vss sg13_lv_nmos w={wtrim} l=0.13u ng=2 as={wtrim*0.17u} ad={wtrim*0.17u} ps={wtrim+0.68u} pd={wtrim+0.68u}

* Add estimated wire loads
xw_base vga_base vss cparasitic c=10f
xw_mid mid vss cparasitic c=8f
xw_col vga_col vss cparasitic c=10f
xw_top top vss cparasitic c=5f
xw_bias vga_bias vss cparasitic c=10f
.ends vga
