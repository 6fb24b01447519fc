# Kalvar

Kalvar is a 28 GHz two-stage SiGe driver amplifier for the transmit element of a phased-array
radio, built as a hard macro on IHP SG13G2. A detector senses the output envelope, and one
comparator with hysteresis switches the first stage's bias from its default to its maximum current
above 0 dBm of output. The first stage then gains a little while the output stage compresses, so
the cascade's third-order intermodulation falls. The bias follows a 100 MHz envelope. The macro
powers down between bursts, wakes in well under 50 ns, and has a test mode that checks the loop
without an RF source.

```
            vcc 1.5 V (HBTs, resistors, capacitors)
 rf_in --[match_in]--[vga]--[match_mid]--[pa_out]--[match_out]--+-- rf_out
              ^ vga_bias        ^ pa_bias                       |
              |  (switched mirror)                        coupling capacitor
   adapt_en --[glue]<-- cmp --[comp]<-- v_det, v_trip, v_rel --[det: sense and replica
                                                                 followers, rppd ladder,
 pd ---------->[bias]--> reference currents to vga, pa_out,      test multiplexer]
                         det, comp and the ladder
 test_en, tclk -->[glue: clock gate]-->[seq: test sequencer]--> force_en, tap_sel to det; scan_out
            vdd 1.2 V (every MOS device, comparator, logic)
```

The core (vga, det and comp) is drawn in Magic by one script a block in `layout/`. Each drawn
block passes DRC and LVS in its own configuration (`signoff/vga.toml`, `signoff/det.toml`,
`signoff/comp.toml`), with one row on the block alone, and every whole-circuit bench simulates the
extracted core. The VGA is simulated from Magic's netlist. The detector and comparator are
simulated from their extractions after `make pex`, which merges each MOS's fingers back into one
multi-finger device and, on the detector, moves coupling capacitors under 0.5 fF to ground at both
ends. This halves the CPU time of a whole-circuit run. On the detector it moved det_0dbm by at most
0.3 mV, and on the comparator it shortens the comp_delay deck by about 0.04 to 0.06 ns against
Magic's finger-by-finger netlist, which `signoff/comp.toml` keeps judging (see the design failures).

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| rf_in | RF | input | 50 ohm, DC-blocked inside match_in |
| rf_out | RF | output | 50 ohm, DC-blocked inside match_out |
| vcc | supply | | 1.45 to 1.55 V, HBTs, resistors and capacitors only |
| vdd | supply | | 1.08 to 1.32 V, every MOS device |
| vss | ground | | common ground |
| pd | vdd logic | input | high: power-down |
| adapt_en | vdd logic | input | high: the comparator sets the VGA bias; low: bias frozen at default |
| test_en | vdd logic | input | high: test mode, the sequencer runs; low: sequencer held in reset |
| tclk | vdd logic | input | test clock, gated inside unless test_en is high and pd low |
| scan_out | vdd logic | output | pass word of the test mode, shifted out at a fixed count after test_en rises, for an on-chip output pad cell (50 fF in the testmode bench) |

## Results

Every figure below comes from the CI run of commit 7fad244 (`.ci/run` on a clean clone with an
empty HOME and CI=true, which ended with exit 0 in 38 minutes on 8 cores), except where a row names
another run. The core is simulated from its extracted layout (the detector and comparator through
`make pex`), every other block from its schematic with estimated wire loads and junction areas,
and the sequencer from its RTL in Verilator through d_cosim. The model rows come from the Verilog-A model, fitted in the same run
from block runs at tt. Rows marked project are the project's own, from the design reviews.

| Row | Bench and figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| gain | sparam.gain_db, default bias | at least 9 dB | 29.7 | 26.4 | 23.9 | 32.6 |
| stability_k | sparam.k_min, both states, -20 and 85 C | at least 1 | 12.0 | 29.4 | 29.4 | 4.53 |
| stability_b1 | sparam.b1_min, both states, -20 and 85 C | at least 0 | 0.00442 | 0.00514 | 0.00514 | 0.00373 |
| op1db | p1db.op1db_dbm, adaptation on | at least 5 dBm | 8.15 | 7.52 | 6.94 | 8.02 |
| pae | p1db.pae_pct (stretch, tt) | at least 10% | 14.8 |  |  |  |
| imd3_improvement | twotone.imd3_improvement_db (tt) | at least 6 dB | 7.08 |  |  |  |
| function_typical | twotone.follow_errors (tt) | 0 | 0 |  |  |  |
| function | burst.errors | 0 | 0 | 0 | 0 | 0 |
| function_test | testmode.errors | 0 | 0 | 0 | 0 | 0 |
| wake | wake.wake_ns | at most 50 ns | 8.85 | 13.7 | 11.9 | 6.24 |
| trip | trip.trip_dbm | -2 to +2 dBm | -0.004 | 0.427 | -0.168 | -0.234 |
| trip_mismatch | trip.trip_dbm, 16 samples at tt | -2 to +2 dBm | -0.406 to 0.240 |  |  |  |
| pq | power.pq_mw (tt) | at most 55 mW | 42.1 |  |  |  |
| ipd | power.ipd_ua, tclk at 50 MHz (fast_hot) | at most 20 uA |  |  |  | 5.55 |
| startup | startup.settle_ns | at most 1000 ns | 1.65 | 10.6 | 10.6 | 0.153 |
| seq_bench | seqsim.failures (21 cases and the reset test) | 0 | 0 |  |  |  |
| seq_cosim | seqcosim.failures | 0 | 0 |  |  |  |
| seq_setup | seqflow.setup_slack_ns, slow and fast corners, 5% derate | at least 0 ns | 8.72 |  |  |  |
| seq_hold | seqflow.hold_slack_ns, slow and fast corners, 5% derate | at least 0 ns | 0.117 |  |  |  |
| seq_route | seqflow.violations | 0 | 0 |  |  |  |
| model_imd3_improvement | model.imd3_improvement_db (stretch, tt) | at least 6 dB | 6.73 |  |  |  |
| model_imd3_best | model.imd3_improvement_best_db (stretch, tt) | at least 10 dB | 11.5 |  |  |  |
| model_agreement_db | goal, model against twotone at tt | at most 2 dB | 0.349 |  |  |  |
| imd3_slow_cold, imd3_slow_hot, imd3_fast_hot | twotone.imd3_improvement_db, one corner each (project) | at least 6 dB |  | 8.70 | **5.52** | **3.58** |
| function_corners | twotone.follow_errors (project) | 0 | 0 | 0 | 0 | 0 |
| slowramp_rise, slowramp_fall | slowramp.rise_edges, slowramp.fall_edges (project) | exactly 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| hysteresis | trip.hysteresis_db (project) | at least 0.5 dB | 1.14 | 1.61 | 1.46 | 1.10 |
| hysteresis_mismatch | trip.hysteresis_db, 16 samples at tt (project) | at least 0.5 dB | 1.09 to 1.21 |  |  |  |
| wake_end_gain | wake.gain_end_error_db (project) | at most 1 dB | 0.148 | 0.203 | 0.203 | 0.083 |
| loop_ready | ready.ready_ns (project) | at most 50 ns | 38.7 | 37.4 | 48.6 | 35.6 |
| loop_lag | twotone.loop_lag_ns (project, tt) | at most 0.6 ns | **0.684** |  |  |  |
| imd3_margin | twotone.imd3_improvement_db (project stretch, tt) | at least 7.5 dB | *7.08* |  |  |  |
| gain_step | sparam.gain_step_db (project) | 0.346 to 0.879 dB | 0.586 | 0.654 | 0.671 | 0.557 |
| model_gain_step | model.gain_step_db (project, tt) | 0.346 to 0.879 dB | 0.592 |  |  |  |
| gain_mismatch | sparam.gain_db, 16 samples at tt (project) | at least 9 dB | 29.1 to 30.9 |  |  |  |
| gain_step_spread | sigma of sparam.gain_step_db, 16 samples (project stretch) | at most 0.05 dB | 0.0186 |  |  |  |
| phase_step_spread | sigma of sparam.phase_step_deg, 16 samples (project stretch) | at most 0.3 deg | 0.0845 |  |  |  |
| startup_slow_ramp | startup.settle_slow_ramp_ns (project) | at most 1000 ns | 0 | 0 | 0 | 0 |
| bias_core_margin | bias_loop.phase_margin_deg (project) | at least 45 deg | 86.7 | 87.0 | 87.2 | 85.7 |
| bias_ladder_margin | bias_loop.vbe_phase_margin_deg (project) | at least 45 deg | 64.9 | 75.7 | 70.1 | 54.6 |
| domain_mos | domain.mos_above_vdd_mv (project) | at most 0 mV | 0 | 0 | 0 | 0 |
| domain_vce | domain.hbt_vce_max_v (project) | at most 1.6 V | 1.5 | 1.45 | 1.45 | 1.55 |
| domain_vcb | domain.hbt_vcb_max_v (project) | at most 5.1 V | 1.5 | 1.45 | 1.45 | 1.55 |

The bold figures miss their limits and stand in `signoff/pending`. The stretch row imd3_margin
(italic) is missed too and gates nothing. The four planted faults were all caught in that run: the
pd polarity swap in the glue (ipd), the sequencer's hysteresis test one tap short (seq_bench), and
the VGA's trim capacitor drawn at twice its side, which fails both gain_step and model_gain_step.
The comparator's gate swap in its layout is caught by LVS in `signoff/comp.toml`.

The drawn blocks, from their own configurations in the same run (the VGA and the comparator on
Magic's netlists, the detector on its reduced netlist). The wiring is the sum of the extracted
capacitors of each block's netlist.

| Block | Row | Limit | tt | slow_cold | slow_hot | fast_hot | Area | Wiring |
|---|---|---|---|---|---|---|---|---|
| vga | step.gain_step_db | 0.3 to 0.7 dB | 0.590 | 0.653 | 0.670 | 0.564 | 6721 um2 | 80 fF |
| det | law.det_0dbm_mv | 80 to 120 mV | 101.7 | 105.7 | 95.4 | 96.6 | 38996 um2 | 1721 fF |
| comp | delay.delay_ns | at most 0.3 ns | **0.41** | **0.55** | **0.55** | **0.39** | 16370 um2 | 1093 fF |

Other figures at tt, from the same run unless named:

| Figure | Value | Bench |
|---|---|---|
| S21 at 28 GHz, maximum bias / gain step / phase step (maximum bias set by holding the detector node through 100 ohm, so the phase step includes the detector's changed load on rf_out) | 30.26 dB / 0.586 dB / 1.58 degrees (lead) | sparam |
| S11 / S22 at 28 GHz, default bias | -24.9 dB / -3.9 dB | sparam |
| Output P1dB, adaptive / frozen bias (make compression on the netlist of 7fad244) | 8.15 / 7.34 dBm | compression |
| Peak Vce at P1dB / 3 dB beyond, PA top, fast_hot | 1.71 / 1.96 V (the kit's vce_max is 1.6 V) | p1db |
| IMD3, frozen / adaptive, worse sideband | -38.9 / -46.0 dBc | twotone |
| IMD3 frozen / adaptive at slow_cold, slow_hot, fast_hot | -33.1 / -41.8, -31.7 / -37.3, -38.8 / -42.4 dBc | twotone |
| Loop lag at slow_cold, slow_hot, fast_hot | 1.08, 0.98, 0.49 ns | twotone |
| IMD3 improvement at -4 / +1 dBm tones, transistors (make imd3-levels on the netlist of 7fad244) | -12.44 / 2.36 dB | twotone_level |
| Release / hysteresis, ramp up at 0.25 dB/ns and down at 0.5 dB/ns, including the comparator's delay | -1.14 dBm / 1.14 dB | trip |
| Test mode word, tt | 1 1 1000 1 0101 1 1 (trip tap 8, release tap 5, pass) | testmode |
| Model fit: comparator delay rise / fall, mirror lag rise / fall | 0.404 / 0.370 ns, 0.199 / 0.174 ns | model |
| Power-down current at fast_hot with tclk at 50 MHz | 5.55 uA | power |

The trip, wake and burst decks take a largest step of 2 ps, checked against 1 ps at tt on the first
circuit. The test-mode deck runs at the default reltol of 1e-3, which holds its taps to about
0.3 mV against their 7 mV steps. The datasheet, `doc/datasheet.md`, gives the figures per corner
and the tester procedure.

## CPU time

The wall time of each run in that CI run, one ngspice run a core with eight sharing the machine,
stands for its CPU time (the model bench runs two block simulations at once, and the sequencer's
flow two threads). Each run's time is taken from the files in its run folder, from the deck to
the last file written. Summed over each bench's runs:

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| trip | 20 | 4631 | 273 |
| burst | 4 | 2287 | 591 |
| twotone | 4 | 2037 | 645 |
| p1db | 4 | 1864 | 500 |
| testmode | 4 | 1097 | 314 |
| wake | 4 | 917 | 242 |
| startup | 4 | 641 | 175 |
| sparam | 28 | 362 | 43 |
| slowramp | 4 | 202 | 62 |
| model | 1 | 170 | 170 |
| seqflow | 1 | 140 | 140 |
| ready | 4 | 117 | 35 |
| power | 2 | 117 | 61 |
| bias_loop | 4 | 52 | 15 |
| seqcosim | 1 | 37 | 37 |
| domain | 4 | 16 | 5 |
| seqsim | 1 | 0 | 0 |
| all | 94 | 14687 | |

The `signoff run` of signoff/kalvar.toml took 2042 seconds for its rows and 180 seconds for its
faults, and the block configurations ran alongside it. The whole CI run took 38 minutes (2279 s),
inside the 45 minutes that it is kept to, for about 245 CPU minutes of bench runs. For about 20
of those minutes `make sweeps` ran beside it on two cores, outside CI, so some runs read a little
long. An earlier CI run of the same circuits (commit 8f28695, whose seqcosim bench stopped on a
singular matrix and whose trim fault patch no longer applied) took 34 minutes with the machine to
itself.

### CPU budget

The CI run of 80e43e4 took 53 minutes on 8 cores for 355 CPU minutes, so the machine was 84%
packed, and at that packing 45 minutes allow about 300 CPU minutes. Each bench is held to the
budget below, in CPU seconds of a CI run. The first column of figures is the CI run of 8acb931,
the last whose per-bench times were kept before this work, and the last is the CI run of 7fad244. Every shortening was run alone at tt on the old and the
new deck (`signoff sim ... --corner tt`, same netlist) and the new figures were compared with the
old ones. A run that is added must be paid for by one that is shortened.

| Bench | Runs | CI of 8acb931 (s) | Budget (s) | CI of 7fad244 (s) | What sets it |
|---|---|---|---|---|---|
| trip | 20 | 8680 | 5150 | 4631 | ramp -3 to +2.5 dBm and back, about 210 s a run alone (was 360 at 8acb931) |
| burst | 4 | 3028 | 3030 | 2287 | wake, three envelope periods and pd again, about 85 ns |
| twotone | 4 | 841 (tt only) | 2710 | 2037 | each mode's level corrected on a 10 ns run from an envelope null, 53 ns of runs in place of 66 |
| p1db | 4 | 2346 | 2060 | 1864 | ramp 2 dB/ns to +12 dB, then 0.5 dB/ns to +26 dB, 36 ns in place of 41 |
| testmode | 4 | 1312 | 1310 | 1097 | the sequencer's fixed 4.3 us at 50 MHz |
| wake | 4 | 1781 | 980 | 917 | 34 ns after the release in place of 60 |
| startup | 4 | 774 | 780 | 641 |  |
| sparam | 28 | 470 | 470 | 362 |  |
| slowramp | 4 |  | 400 | 202 | a ramp of v_det at 0.5 mV/ns, no RF |
| model | 1 | 207 | 210 | 170 |  |
| seqflow | 1 | 162 | 160 | 140 |  |
| ready | 4 | 160 | 160 | 117 |  |
| power | 2 | 139 | 140 | 117 |  |
| bias_loop | 4 | 89 | 90 | 52 |  |
| seqcosim | 1 | 43 | 45 | 37 |  |
| domain | 4 | 15 | 15 | 16 |  |
| faults |  | 206 | 210 | 180 | four planted faults, each rerunning its row |
| all | | 20255 | 17620 | 14867 | about 294 CPU minutes budgeted, 248 used |

The shortenings, alone at tt on the netlist of 80e43e4:

| Deck | Old | New | CPU time old / new (s) |
|---|---|---|---|
| p1db (ramp to +24 dB in 32 ns) | op1db 7.202 dBm, PAE 12.86%, peak Vce PA top 1.547 / 1.717 V | the same to four digits | 277 / 207 |
| wake | wake 8.776 ns, end gain error 0.204 dB | 8.776 ns, 0.180 dB | 192 / 92 |
| trip | trip -0.059 dBm, release -1.118 dBm, hysteresis 1.059 dB | -0.059 dBm, -1.117 dBm, 1.058 dB | 218 / 170 |
| twotone | frozen -36.4 dBc, adaptive -46.1 dBc, improvement 9.68 dB, loop lag 0.705 ns (CI run of 8acb931) | -36.31 dBc, -45.90 dBc, 9.59 dB, 0.706 ns | 841 in CI / about 400 |

The P1dB ramp was then taken on to +26 dB in 36 ns, because the output stage's corner work raised
P1dB by about 1 dB and a ramp to +24 dB ended 0.03 dB short of the 3 dB of overdrive that the post
measures the peak Vce at.

In the new two-tone deck each mode's source level is corrected on a 10 ns run that starts from an
envelope null, and the frozen correction follows the third-order law of the output stage's
compression. The frozen tones then land within 0.03 dB of -1 dBm at tt and slow_hot, where a plain
ratio left them 0.12 to 0.15 dB short at the slow corners. The adaptive probe starts from the frozen
level, and the adaptive tones land 0.03 dB (tt) to 0.07 dB (slow_hot) above -1 dBm, which makes the
improvement read lower, not higher. The final runs still start at an envelope peak and take their
window after one trip and release, because the loop is faster on its first trip than in the steady
state: a version that also took the final window from an envelope null gave a loop lag of 0.590 ns
and an improvement of 9.06 dB at tt.

The plots in `doc/plots/` are drawn by `make plots` (`kalvar_meas/plots.py`), `make sweeps`
(`kalvar_meas/model/sweeps.py`), `make seqflow` (`flow/layout_picture.py`) and `make layout-plots`
(`kalvar_meas/layout_plots.py`). The S-parameter, two-tone, compression and IMD3-against-level
plots and the model's plots (corner scan, levels, gain step, loop lag) come from `signoff sim`,
`make compression`, `make imd3-levels` and `make sweeps` on the netlist of 7fad244, outside CI,
and the layout pictures from the layout scripts of this commit.

![S-parameters](doc/plots/sparameters.png)
![Compression](doc/plots/compression.png)
![Two-tone spectrum](doc/plots/twotone.png)
![IMD3 against tone level](doc/plots/imd3_levels.png)
![Model corner scan](doc/plots/model_corner_scan.png)
![VGA layout](doc/plots/layout_vga.png)

The VGA is 113.6 by 59.2 um (6721 um2). Its 19 single-emitter HBTs sit in two rows, the eleven
bottom devices with the reference diode in their middle and the eight cascode devices above. The
1 pF top-base bypass capacitor on the right takes the largest share of the area, and the share
resistor, the sink and its divider lie below the rows.

![Detector layout](doc/plots/layout_det.png)

The detector is 387.4 by 100.7 um (38996 um2). The followers, the hold and tap capacitors lie in
the upper row and the ladder with the test multiplexer's transmission gates in the lower one, and
the wiring channels between and beside the rows take most of the area.

![Comparator layout](doc/plots/layout_comp.png)

The comparator is 99.5 by 164.5 um (16370 um2). Its MOS devices are stacked in eight rows, from
the input pair and gain stages to the threshold switches, their drivers and the supply flag, and
the vertical Metal5 risers between the rows take most of the area.

![Routed sequencer](doc/plots/seq_layout.png)

## Open items

Everything that is not met stands in `signoff/pending`, which `make check` prints. The main ones
are:

- The IMD3 improvement holds its 6 dB at tt and slow_cold but not at slow_hot (5.52 dB) or fast_hot
  (3.58 dB). Three attempts at each are recorded in the design failures. The output stage's corner
  work lowered the frozen IMD3 at every corner, so the step that the VGA was set to on the older
  chain is now larger than tt and fast_hot need and smaller than slow_hot's best (1.0 dB on the
  model's corner scan, above the VGA's own 0.7 dB row). fast_hot also needs about 1.5 degrees of
  lead at its step to reach 6 dB on the model, and the circuit gives about 1 degree, because the
  trim switch's lead falls as temperature rises. A lead that grows with temperature needs the
  linearizer mode that the plan allows (static pins set from the array's temperature reading),
  which is not built, so ss and ff at 27 C were not added to the crossed corners.
- The loop lag is 0.684 ns at tt against the 0.6 ns of the loop budget, and the comparator takes
  0.39 to 0.55 ns extracted against its 0.3 ns share. Both stand with their best figures and the
  attempts recorded in the design failures.
- The VGA's step now follows the MOS process and vdd through an NMOS sink, while the output stage's
  compression follows the HBT process and vcc. At crossed corners that split the two the step can
  follow the wrong one. On the netlist of 7fad244 the sparam bench at the four crossed corners
  (`signoff sim benches/crossed.toml sparam`) gives a gain of 27.6 to 34.9 dB, k of at least 4.53
  and a step of 0.398 (fast_cold) to 0.619 dB, inside the gain_step row. The slow-ramp deck gives
  one edge each way at all four crossed corners, and the startup deck at fast_hot_wcs settles in
  0.67 ns with the slow ramp at 0 ns, so start-up is shown there. The rest of `make crossed` (ready,
  power, wake, trip) was not rerun on this netlist, and the two-tone bench was not run at any
  crossed corner.
- The output stage's top devices reach 1.71 V of peak Vce at P1dB at tt and fast_hot (p1db bench),
  above the kit's open-base rating of 1.6 V, because P1dB rose by about 1 dB and the top base sits
  50 mV below vcc. At the envelope peak of -1 dBm tones they stay near 1.5 V.
- On the model fitted at tt the 6 dB band of the gain step is now 0.231 to 0.613 dB (`make sweeps`
  on the netlist of 7fad244), where the gain_step row (0.346 to 0.879 dB) was set from the band of
  the older chain. The row stays as it is, and the step at tt (0.586 dB) lies inside both.
- The comparator's new supply flag, which holds cmp low until vdd clears 0.83 to 0.97 V over the
  corners, was not run under mismatch.
- The loop is ready 48.6 ns after the pd edge at slow_hot, against 50 ns.

## Commands

You need ngspice (with XSPICE and d_cosim), Magic, netgen, KLayout, GNU make, Icarus Verilog,
Verilator, OpenVAF, Yosys and OpenROAD with the kit's OpenROAD flow under `$FLOW_HOME`, Python 3
with the packages of `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | draws the core, reduces its extractions, runs every whole-circuit bench at the typical corner through `signoff sim` and prints the results table |
| `make layout` | draws vga, det and comp from their Magic scripts into `build/layout/`, with the EXTBlock layer added over each rppd |
| `make pex` | extracts det and comp through `signoff extract` and merges each MOS's fingers into one device (on det also grounding couplings under 0.5 fF) into `build/pex/`, the netlists that the whole circuit simulates |
| `make check` | runs the pytest cases, `make layout`, `make pex`, `make seq` and `make model`, then `signoff run` on every configuration in `signoff/` (the block configurations alongside the whole circuit), then prints `signoff/pending` |
| `make blocks CORNER=slow_cold` | runs the block benches of `benches/blocks/` at one corner of `benches/blocks/corners/` (default tt), four locked and four crossed |
| `make crossed` | runs the shortest whole-circuit benches at the four crossed corners of `benches/crossed.toml`, outside CI |
| `make compression` | runs the compression deck with adaptive and frozen bias at tt (`benches/datasheet.toml`), outside CI |
| `make plots` | draws the S-parameter, compression and two-tone plots of `doc/plots/` from the tt runs of `make` and `make compression` |
| `make layout-plots` | renders the layouts of the drawn blocks into `doc/plots/` with KLayout |
| `make seq` | builds the sequencer's co-simulation library for d_cosim with Verilator (ngspice's vlnggen) into `build/seq/`, which every whole-circuit deck loads |
| `make model` | compiles the Verilog-A envelope model with OpenVAF into `build/model/` |
| `make sweeps` | runs the model over output tone level in both bias modes at every corner, over gain step and phase step at every corner, and over the gain step and the loop lag at tt, outside CI |
| `make seqflow` | takes the sequencer through the kit's OpenROAD flow (the seqflow bench's script) and draws the routed block |
| `make imd3-levels` | runs the transistor two-tone bench at tt with tones of -4 and +1 dBm, outside CI |

CI runs `.ci/run`, which installs the Python packages (and Icarus Verilog and Verilator from apt
where they are missing), checks that the tools are on the PATH and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file as a hand-written ngspice subcircuit, and the top subcircuit `kalvar` |
| `benches/` | whole-circuit benches, plain ngspice decks, each instantiating `kalvar` between 50 ohm ports |
| `benches/blocks/` | block benches with their real loads, run from a folder holding `benches/blocks/.spiceinit` and the corner file as `corner.inc` |
| `benches/cells/` | the decks of the drawn blocks' own rows |
| `layout/` | one Magic script a drawn block (vga, det, comp), placing the kit's devices, the EXTBlock step and the extraction reducer |
| `rtl/` | the test sequencer in SystemVerilog and its view for d_cosim |
| `flow/` | the sequencer's OpenROAD configuration, constraints and flow script |
| `model/` | the Verilog-A envelope model |
| `benches/seq/`, `benches/model/` | the sequencer's Icarus testbench and co-simulation, and the decks of the model bench |
| `kalvar_meas/` | measurement code run after each bench (two-tone spectrum, stability factors, compression, instants, scan word), the model's fit, bench and sweeps, the datasheet tables and the plot scripts |
| `tests/` | pytest cases of the measurement code and the extraction reducer; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole circuit and each drawn block), the copy of the locked limits and the pending list |
| `doc/` | design review table and design failures |
