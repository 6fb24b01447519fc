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
| scan_out | vdd logic | output | pass word of the test mode, shifted out at a fixed count after test_en rises |

## Results

Every figure below comes from the CI run of commit 69cb18b (`.ci/run` on a clean clone with an
empty HOME and CI=true, which ended with exit 0 in 33 minutes on 8 cores), except where a row
names another run. The core is simulated from its extracted layout (the detector and comparator
through `make pex`), every other block from its schematic with estimated wire loads and junction
areas. No figure comes from the model, which is not built yet. Rows marked project are the
project's own, from the design reviews.

| Row | Bench and figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| gain | sparam.gain_db, default bias | at least 9 dB | 27.4 | 23.8 | 21.6 | 30.5 |
| stability_k | sparam.k_min, both states, -20 and 85 C | at least 1 | 19.9 | 48.8 | 48.8 | 8.66 |
| stability_b1 | sparam.b1_min, both states, -20 and 85 C | at least 0 | 0.00444 | 0.00515 | 0.00515 | 0.00375 |
| op1db | p1db.op1db_dbm, adaptation on | at least 5 dBm | 7.22 | 6.26 | 5.66 | 6.66 |
| pae | p1db.pae_pct (stretch, tt) | at least 10% | 12.4 |  |  |  |
| imd3_improvement | twotone.imd3_improvement_db (tt) | at least 6 dB | 9.63 |  |  |  |
| function_typical | twotone.follow_errors (tt) | 0 | 0 |  |  |  |
| function | burst.errors | 0 | 0 | 0 | 0 | 0 |
| wake | wake.wake_ns | at most 50 ns | 8.78 | 13.6 | 11.9 | 6.17 |
| trip | trip.trip_dbm | -2 to +2 dBm | -0.0641 | 0.401 | -0.27 | -0.348 |
| trip_mismatch | trip.trip_dbm, 16 samples at tt | -2 to +2 dBm | -0.53 to 0.549 |  |  |  |
| pq | power.pq_mw (tt) | at most 55 mW | 38.2 |  |  |  |
| ipd | power.ipd_ua, tclk at 50 MHz (fast_hot) | at most 20 uA |  |  |  | 5.45 |
| hysteresis | trip.hysteresis_db (project) | at least 0.5 dB | 1.14 | 1.62 | 1.44 | 1.04 |
| hysteresis_mismatch | trip.hysteresis_db, 16 samples at tt (project) | at least 0.5 dB | 1.07 to 1.21 |  |  |  |
| wake_end_gain | wake.gain_end_error_db (project) | at most 1 dB | 0.204 | 0.271 | 0.258 | 0.135 |
| loop_ready | ready.ready_ns (project) | at most 50 ns | 39.6 | 38.3 | 49.7 | 36.3 |
| loop_lag | twotone.loop_lag_ns (project, tt) | at most 0.6 ns | **0.7** |  |  |  |
| imd3_margin | twotone.imd3_improvement_db (project stretch, tt) | at least 7.5 dB | 9.63 |  |  |  |
| gain_mismatch | sparam.gain_db, 16 samples at tt (project) | at least 9 dB | 25.6 to 27.9 |  |  |  |
| gain_step_spread | sigma of sparam.gain_step_db, 16 samples (project stretch) | at most 0.05 dB | 0.0112 |  |  |  |
| phase_step_spread | sigma of sparam.phase_step_deg, 16 samples (project stretch) | at most 0.3 deg | 0.0773 |  |  |  |
| startup | startup.settle_ns | at most 1000 ns | 2.08 | 10.1 | 10.9 | 0.144 |
| startup_slow_ramp | startup.settle_slow_ramp_ns (project) | at most 1000 ns | 0 | 0 | 0 | 0 |
| bias_core_margin | bias_loop.phase_margin_deg (project) | at least 45 deg | 86.7 | 86.9 | 87.2 | 85.7 |
| bias_ladder_margin | bias_loop.vbe_phase_margin_deg (project) | at least 45 deg | 64.9 | 75.7 | 70.1 | 54.6 |
| domain_mos | domain.mos_above_vdd_mv (project) | at most 0 mV | 0 | 0 | 0 | 0 |
| domain_vce | domain.hbt_vce_max_v (project) | at most 1.6 V | 1.5 | 1.45 | 1.45 | 1.55 |
| domain_vcb | domain.hbt_vcb_max_v (project) | at most 5.1 V | 1.5 | 1.45 | 1.45 | 1.55 |

The bold figures miss their limits and stand in `signoff/pending`. The rows of the test mode, the
sequencer and the model have no figure yet, because those parts are not built.

The drawn blocks, from their own configurations in the same run (the VGA and the comparator on
Magic's netlists, the detector on its reduced netlist). The vga row comes from a later `signoff run
signoff/vga.toml` outside CI, after its deck's stand-in for the glue gate was changed from the
old inverter to the NOR that the glue now has (0.435 to 0.469 dB in the CI run with the inverter):

| Block | Row | Limit | tt | slow_cold | slow_hot | fast_hot | Area | Wiring |
|---|---|---|---|---|---|---|---|---|
| vga | step.gain_step_db | 0.3 to 0.7 dB | 0.476 | 0.514 | 0.511 | 0.463 | 6115 um2 | 70 fF |
| det | law.det_0dbm_mv | 80 to 120 mV | 101.4 | 105.3 | 94.8 | 96.4 | 36647 um2 | 2196 fF |
| comp | delay.delay_ns | at most 0.3 ns | **0.42** | **0.56** | **0.56** | **0.40** | 13997 um2 | 974 fF |

Other figures at tt, from the same run unless named:

| Figure | Value | Bench |
|---|---|---|
| S21 at 28 GHz, maximum bias / gain step / phase step | 27.86 dB / 0.473 dB / 1.59 degrees (lead) | sparam |
| S11 / S22 at 28 GHz, default bias | -23.9 dB / -4.0 dB | sparam |
| Loss of match_in / match_mid / match_out | 5.79 / 0.96 / 0.40 dB | sparam |
| Impedance at the PA collector | 33.3 + j27.2 ohm (55.5 ohm in parallel form) | sparam |
| Output P1dB, adaptive / frozen bias (make compression at 465c881) | 7.16 / 6.50 dBm | compression |
| Peak Vce at P1dB: VGA bottom / top, PA bottom / top | 0.71 / 0.83 / 0.73 / 1.55 V | p1db |
| Peak Vce 3 dB beyond P1dB, PA top, tt / fast_hot | 1.72 / 1.71 V (the model's vce_max is 1.6 V) | p1db |
| IMD3, frozen / adaptive, worse sideband | -36.4 / -46.0 dBc | twotone |
| Output tones, adaptive run | -1.02 / -0.98 dBm | twotone |
| Release / hysteresis | -1.20 dBm / 1.14 dB | trip |
| Supply currents, vcc / vdd | 20.4 / 6.39 mA | power |
| Power-down current at fast_hot with tclk at 50 MHz, test_en low / high | 5.45 / 5.28 uA | power |
| Start-up: 100 ns ramp / 1 ms ramp / pd released after the ramp | 2.1 / 0 / 18.3 ns | startup |

The trip, wake and burst decks take a largest step of 2 ps. At tt against 1 ps, this moved the trip
from 0.26 to 0.18 dBm and the wake from 9.88 to 10.06 ns, left the burst without errors, and took
about 55% of the CPU time (runs of the first circuit with the wide trip ramp). The transient itself
loses about 0.2 dB of 28 GHz amplitude at 2 ps, which makes the wake row slightly pessimistic.

## CPU time

The wall time of each run in that CI run, one ngspice run a core with eight sharing the machine,
stands for its CPU time. Summed over each bench's runs:

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| trip | 20 | 5514 | 324 |
| burst | 4 | 2470 | 663 |
| p1db | 4 | 1895 | 484 |
| wake | 4 | 1425 | 368 |
| startup | 4 | 780 | 233 |
| twotone | 1 | 757 | 757 |
| sparam | 28 | 417 | 40 |
| ready | 4 | 201 | 55 |
| bias_loop | 4 | 121 | 39 |
| power | 2 | 109 | 56 |
| domain | 4 | 22 | 6 |
| all | 79 | 13710 | |

The whole `signoff run` of signoff/kalvar.toml took 1865 seconds of wall time, and the block
configurations ran alongside it. A whole-circuit 28 GHz transient costs about 6 to 9 ms of CPU a
simulated picosecond with a 1 ps largest step on the schematic core; the extracted detector and
comparator add about 40% after `make pex` (about 125% without it).

The plots in `doc/plots/` are drawn by `make plots` (`kalvar_meas/plots.py`) and `make
layout-plots` (`kalvar_meas/layout_plots.py`). The S-parameter and two-tone plots come from the CI
run named above, the compression plot from `make compression` at commit 465c881 (adaptive and
frozen bias on the extracted core, before the glue's NOR and the power-down fixes, which change
neither bias state), and the layout pictures from the layout scripts of this commit.

![S-parameters](doc/plots/sparameters.png)
![Compression](doc/plots/compression.png)
![Two-tone spectrum](doc/plots/twotone.png)
![VGA layout](doc/plots/layout_vga.png)
![Detector layout](doc/plots/layout_det.png)
![Comparator layout](doc/plots/layout_comp.png)

## Open items

Everything that is not met or not built stands in `signoff/pending`, which `make check` prints.
The main ones are:

- The loop lag is 0.70 ns at tt against the 0.6 ns of the loop budget, and the comparator takes 0.40
  to 0.56 ns extracted against its 0.3 ns share. Both stand with their best figures and the attempts
  recorded in the design failures.
- The loop is ready 49.7 ns after the pd edge at slow_hot, against 50 ns. The comparator's kick
  canceller steps its reference when it wakes, and the threshold then settles with a time constant
  near 7 ns.
- The threshold v_trip - rep_e rises by about 5 mV (0.3 dB) in the first envelope period of a burst
  at slow_cold. The bias cell's ladder current holds, so the cause lies on the detector and
  comparator side of the taps.
- The comparator lets cmp go high while vdd passes 0.87 to 0.90 V on a slow supply ramp at
  slow_cold.
- The test mode, the sequencer with its benches and flow, the Verilog-A model, the datasheet and the
  model and logic faults are not built.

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
| `make sweeps` | runs the model over output tone level in both bias modes at every corner, and over the gain step and the loop lag at tt, outside CI |
| `make seqflow` | takes the sequencer through the kit's OpenROAD flow (the seqflow bench's script) and draws the routed block |
| `make imd3-corners` | runs the transistor two-tone bench at every locked corner, outside CI |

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
