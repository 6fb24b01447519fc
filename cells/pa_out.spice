* Class-AB cascode output stage
.subckt pa_out pa_base pa_bias pa_col vcc vss iref_pa pd_int
+ rdeg=67

* Stack the cascode, three ten-emitter devices a side
xq_bot1 mid pa_base vss vss npn13G2 Nx=10
xq_bot2 mid pa_base vss vss npn13G2 Nx=10
xq_bot3 mid pa_base vss vss npn13G2 Nx=10
xq_top1 pa_col top mid vss npn13G2 Nx=10
xq_top2 pa_col top mid vss npn13G2 Nx=10
xq_top3 pa_col top mid vss npn13G2 Nx=10

* Tie the top base to vcc through ballast and bypass
xr_top vcc top vss rsil w=2u l=14u
xc_top top vss cap_cmim w=45u l=45u

* Take the reference current from the bias block
xr_feed iref_pa pa_bias vss rsil w=2u l=4u

* Build the reference diode from two emitters
xd1 pa_bias pa_bias eref vss npn13G2 Nx=1
xd2 pa_bias pa_bias eref vss npn13G2 Nx=1

* Set the mirror ratio with a shared emitter resistor
xr_deg eref vss vss rsil w=4u l={(rdeg-2.25)*4/7*1e-6}

* Bypass the mirror node and clamp it in power-down
xc_bias pa_bias vss cap_cmim w=40u l=40u
xm_pd pa_bias pd_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Add estimated wire loads
xw_base pa_base vss cparasitic c=15f
xw_mid mid vss cparasitic c=15f
xw_col pa_col vss cparasitic c=20f
xw_top top vss cparasitic c=10f
xw_bias pa_bias vss cparasitic c=10f
.ends pa_out
