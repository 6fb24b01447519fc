* Class-AB cascode output stage
.subckt pa_out pa_base pa_bias pa_col vcc vss iref_pa pd_int
+ rdeg=80 rtop=80

* Stack the cascode, three ten-emitter devices a side
xq_bot1 mid base1 vss vss npn13G2 Nx=10   ; 19 mA over 30 emitters, 1.2 mA peak each at P1dB
xq_bot2 mid base2 vss vss npn13G2 Nx=10   ; matches xq_bot1
xq_bot3 mid base3 vss vss npn13G2 Nx=10   ; matches xq_bot1
xq_top1 pa_col top mid vss npn13G2 Nx=10   ; same density as the bottom row
xq_top2 pa_col top mid vss npn13G2 Nx=10   ; matches xq_top1
xq_top3 pa_col top mid vss npn13G2 Nx=10   ; matches xq_top1

* Damp each bottom base
* With the inductive drive of match_mid the stack shows negative output resistance near
* 19 GHz at ff and -20 C below 2.5 ohm a base. At 30 ohm the stage alone is unconditionally
* stable at every corner, whatever drives it, for about 1 dB of gain.
xr_base1 pa_base base1 vss rsil w=4u l=15.9u   ; 30 ohm, wide for the drive current
xr_base2 pa_base base2 vss rsil w=4u l=15.9u   ; matches xr_base1
xr_base3 pa_base base3 vss rsil w=4u l=15.9u   ; matches xr_base1

* Tie the top base to vcc through ballast and bypass
* A replica of one stack emitter pulls the top base about 50 mV below vcc through the ballast.
* At the envelope peak the whole collector swing forward-biases the top device's base-collector
* junction, which conducts at 85 C, so the drop delays the knee. pa_bias cuts it in power-down.
xr_top vcc top vss rsil w=2u l={(rtop-2.25)*2/7*1e-6}   ; 50 mV at 0.6 mA
xq_drop top pa_bias vss vss npn13G2 Nx=1   ; stack density, 0.5 to 0.7 mA over the corners
xc_top top vss cap_cmim w=45u l=45u   ; 3 pF, 2 ohm at 28 GHz

* Take the reference current from the bias block
xr_feed iref_pa pa_bias vss rsil w=2u l=4u   ; 18 ohm, small drop

* Build the reference diode from two emitters
xd1 pa_bias pa_bias eref vss npn13G2 Nx=1   ; 0.25 mA an emitter
xd2 pa_bias pa_bias eref vss npn13G2 Nx=1   ; matches xd1

* Set the mirror ratio on an rppd emitter resistor
* rppd's resistance hardly moves with temperature. On rsil, which rises 0.3% a kelvin, the ratio
* fell at -20 C against the PTAT reference and the stack ran at 10.6 mA at slow_cold. On rppd it
* runs at 19.0, 13.1, 16.7 and 27.4 mA at tt, slow_cold, slow_hot and fast_hot.
xr_deg eref vss vss rppd w=20u l={(rdeg-3.5)*20/260*1e-6}   ; 19 mA in the stack from 0.5 mA at tt

* Bypass the mirror node and clamp it in power-down
xc_bias pa_bias vss cap_cmim w=40u l=40u   ; 2.4 pF, charges in about 10 ns
xm_pd pa_bias pd_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; clamps 2.4 pF fast

* Add estimated wire loads
xw_base pa_base vss cparasitic c=15f
xw_mid mid vss cparasitic c=15f
xw_col pa_col vss cparasitic c=20f
xw_top top vss cparasitic c=10f
xw_bias pa_bias vss cparasitic c=10f
.ends pa_out
