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
 test_en, tclk -->[glue: clock gate]   (test sequencer not built yet)
            vdd 1.2 V (every MOS device, comparator, logic)
```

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
| test_en | vdd logic | input | high: test mode (sequencer not built yet) |
| tclk | vdd logic | input | test clock, gated inside unless test_en is high and pd low |
| scan_out | vdd logic | output | pass word of the test mode; held low until the sequencer is built |

## Results

Every figure below is from the schematic (transistors with estimated wire loads and junction
areas), simulated in ngspice by `signoff sim signoff/kalvar.toml BENCH --corner CORNER
--samples 0`. None comes from the model or an extracted layout, because the model and the drawn
core are not built yet. The tt figures of sparam, p1db, twotone and power, the fast_hot figures of power, the mismatch
run of trip and the slow_cold figure of burst were run on the netlists of this commit. The other figures were run
before the last retune of the VGA's step (share resistor 1.6 kohm and trim capacitor 2.1 fF, now
4.8 kohm and 5.5 fF), which at tt moved the gain by 0.1 dB and the output P1dB by 0.16 dB and
leaves the trip unchanged.
The CI run of `make check` repeats every row at every corner.

| Row | Bench and figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| gain | sparam.gain_db, default bias | at least 9 dB | 28.46 | 24.52 | 22.38 | 31.82 |
| stability_k | sparam.k_min, both states, -20 and 85 C | at least 1 | 20.4 | 42.1 | 42.1 | 10.7 |
| stability_b1 | sparam.b1_min, both states, -20 and 85 C | at least 0 | 0.0050 | 0.0058 | 0.0058 | 0.0042 |
| op1db | p1db.op1db_dbm, adaptation on | at least 5 dBm | 7.31 | 6.93 | 6.04 | 6.81 |
| pae (stretch, tt) | p1db.pae_pct | at least 10% | 13.9 | 16.7 | 10.7 | 8.6 |
| imd3_improvement (tt) | twotone.imd3_improvement_db | at least 6 dB | 6.65 | | | |
| function_typical (tt) | twotone.follow_errors | 0 | 0 | | | |
| function | burst.errors | 0 | 0 | **1** | 0 | 0 |
| wake | wake.wake_ns | at most 50 ns | 9.88 | 14.88 | 13.13 | 7.13 |
| trip | trip.trip_dbm | -2 to +2 dBm | 0.21 | 0.46 | 0.07 | 0.31 |
| trip_mismatch (tt) | trip.trip_dbm, 16 samples | -2 to +2 dBm | **-2.66 to +1.84** | | | |
| hysteresis_mismatch (project, tt) | trip.hysteresis_db, 16 samples | at least 0.5 dB | **2 samples not measured** | | | |
| pq (tt) | power.pq_mw | at most 55 mW | 34.26 | | | 53.50 |
| ipd (fast_hot) | power.ipd_ua, tclk at 50 MHz | at most 20 uA | 0.71 | | | 2.25 |
| startup | startup.settle_ns | at most 1000 ns | 0.53 | 4.22 | 5.47 | 0.08 |
| hysteresis (project) | trip.hysteresis_db | at least 0.5 dB | 1.39 | 2.00 | 1.59 | 1.17 |
| wake_end_gain (project) | wake.gain_end_error_db | at most 1 dB | 0.13 | 0.15 | 0.15 | 0.11 |
| startup_slow_ramp (project) | startup.settle_slow_ramp_ns | at most 1000 ns | 0 | 0 | 0 | 0 |

Bold figures miss their limit and stand in `signoff/pending`. The rows of the test mode, the
sequencer and the model have no figure yet, because those parts are not built.

Other figures at tt, from the same runs:

| Figure | Value | Bench |
|---|---|---|
| S21 at 28 GHz, maximum bias / gain step / phase step | 28.83 dB / 0.37 dB / 1.47 degrees (lead) | sparam |
| S11 / S22 at 28 GHz, default bias | -7.5 dB / -4.0 dB | sparam |
| Loss of match_in / match_mid / match_out | 4.58 / 0.96 / 0.40 dB | sparam |
| Impedance at the PA collector | 33.1 + j27.3 ohm (55.7 ohm in parallel form) | sparam |
| Output P1dB with the bias frozen at default | 6.79 dBm | p1db |
| Peak Vce at P1dB: VGA bottom / top, PA bottom / top | 0.71 / 0.83 / 0.73 / 1.56 V | p1db |
| Peak Vce 3 dB beyond P1dB: PA top | 1.74 V (the model's vce_max is 1.6 V) | p1db |
| IMD3, frozen / adaptive, worse sideband | -37.6 / -44.2 dBc | twotone |
| Output tones, adaptive run | -1.00 / -1.01 dBm | twotone |
| Loop lag, envelope crossing of 0 dBm to 90% of the VGA current step | 1.23 ns (plan: 0.6 ns) | twotone |
| Release / hysteresis | -1.18 dBm / 1.39 dB | trip |
| Supply currents, vcc / vdd | 20.53 / 2.89 mA | power |
| Power-down current with tclk at 50 MHz, test_en low / high | 0.71 / 0.66 uA | power |
| Start-up: 100 ns ramp / 1 ms ramp / pd released after the ramp | 0.5 / 0 / 12 ns | startup |

The CPU time of each bench at tt on one core of this machine, from the same runs, is: sparam 27 s,
power 17 s, startup 218 s, wake 264 s, trip 214 s (each of the 16 mismatch samples about the
same), p1db 464 s, twotone 355 s, burst 445 s. The whole circuit costs 6 to 9 ms of CPU a simulated
picosecond with a 1 ps largest step, about three times the plan's estimate, so the ramps are shorter
than the plan's: trip at 0.2 dB/ns up and 0.4 dB/ns down, p1db at 0.5 dB/ns.

The plots in `doc/plots/` (S-parameters, compression, two-tone spectrum) are generated by
`make plots` (`kalvar_meas/plots.py`) from the tt runs of `make`; the committed ones come from the
tt runs named above.

![S-parameters](doc/plots/sparameters.png)
![Compression](doc/plots/compression.png)
![Two-tone spectrum](doc/plots/twotone.png)

## Commands

You need ngspice, GNU make, Python 3 with the packages of `requirements.txt`, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | runs every whole-circuit bench at the typical corner through `signoff sim` and prints the results table |
| `make check` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make blocks` | runs the block benches of `benches/blocks/` at the typical corner |
| `make plots` | draws the datasheet plots of `doc/plots/` from the tt runs of `make` |

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one leaf block a file as a hand-written ngspice subcircuit, and the top subcircuit `kalvar` |
| `benches/` | whole-circuit benches, plain ngspice decks, each instantiating `kalvar` between 50 ohm ports |
| `benches/blocks/` | block benches with their real loads, run from a folder holding `benches/blocks/.spiceinit` |
| `kalvar_meas/` | measurement code run after each bench: two-tone spectrum, stability factors, compression, instants |
| `tests/` | pytest cases of the measurement code; inputs written here are in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table and design failures |
