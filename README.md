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

RESULTS_TABLE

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
