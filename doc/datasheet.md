# Kalvar datasheet

Kalvar is a 28 GHz two-stage SiGe driver amplifier for the transmit element of a phased-array
radio, delivered as a hard macro on IHP SG13G2. A variable-gain cascode drives a class AB cascode
output stage between 50 ohm ports. A detector senses the output envelope, and one comparator with
hysteresis switches the first stage's bias from its default to its maximum current when the output
rises above 0 dBm. The first stage then gains about half a decibel while the output stage
compresses, so the third-order intermodulation of the cascade falls. For tones of -1 dBm it falls
by 7.1 dB at the typical corner, 8.7 dB at slow_cold, 5.5 dB at slow_hot and 3.6 dB at fast_hot.
The bias follows a 100 MHz envelope. The macro powers down between bursts, wakes within 14 ns,
and checks its own loop in a test mode that needs no RF source.

Every figure here names the run that made it and the netlist it was simulated on. Unless a table
says otherwise, the figures come from the CI run of commit 7fad244 (`.ci/run` on a clean clone), with
the VGA, detector and comparator simulated from their extracted layouts and every other block from
its schematic with estimated wire loads. Figures marked model come from the Verilog-A envelope
model, fitted at the same corner from block runs on the transistors.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| rf_in | RF | input | 50 ohm, DC-blocked inside the macro |
| rf_out | RF | output | 50 ohm, DC-blocked inside the macro |
| vcc | supply | | RF supply, 1.5 V, HBTs, resistors and capacitors only |
| vdd | supply | | logic supply, 1.2 V, every MOS device |
| vss | ground | | common ground |
| pd | vdd logic | input | high: power-down |
| adapt_en | vdd logic | input | high: the comparator sets the first stage's bias; low: bias frozen at default |
| test_en | vdd logic | input | high: test mode, the sequencer runs; low: sequencer held in reset |
| tclk | vdd logic | input | test clock up to 50 MHz, gated inside unless test_en is high and pd low |
| scan_out | vdd logic | output | pass word of the test mode, for an on-chip output pad cell (run into 50 fF) |

The logic inputs switch at half of vdd. In power-down every other input may take any level, and
tclk may keep running.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 1.45 | 1.5 | 1.55 | V |
| vdd | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | -20 | 27 | 85 | C |
| Source and load impedance | | 50 | | ohm |
| tclk frequency | | 50 | 50 | MHz |

The corners of the tables are tt (typical process, 1.2 V, 1.5 V, 27 C), slow_cold (slow process
and worst-case passives and HBTs, 1.08 V, 1.45 V, -20 C), slow_hot (the same at 85 C) and fast_hot
(fast process and best-case passives and HBTs, 1.32 V, 1.55 V, 85 C).

## Absolute limits

The limits below are the kit's device ratings that the design is held to. The macro has not been
characterised beyond them, and no input power limit has been simulated.

| Parameter | Limit | Held where |
|---|---|---|
| HBT collector-emitter voltage, open base (npn13G2 vce_max) | 1.6 V | every HBT at the operating point and in power-down (domain bench); the output stage's top devices exceed it at P1dB and beyond, see below |
| HBT reverse collector-base voltage (npn13G2 vbc_max) | 5.1 V | every HBT (domain bench) |
| MOS terminal above vdd | 0 mV | every MOS device (domain bench) |

## Test mode and the tester procedure

In test mode the macro checks its adaptive loop without an RF source. The sequencer connects one
tap of the detector's ladder at a time to the detector node in place of the sense follower, so the
comparator sees a DC level that stands for a known output power. Tap k stands for
-3.75 + 0.5 k dBm at rf_out (k = 0 to 15), so the rising threshold at 0 dBm lies between taps 7
and 8, and the release threshold near -1 dBm between taps 5 and 6. The sequencer steps the taps
from 0 up to 15 and back down to 0, six tclk periods a tap. It samples cmp and bias_hi through
two-flop synchronisers on the fourth and fifth clocks of each tap, and judges the tap only if both
samples agree. It latches the first tap of the up sweep judged high (trip) and the first tap of the
down sweep judged low after one judged high (release), each with a found flag, and then shifts a
13-bit word out on scan_out.

To run the test:

1. Apply vcc and vdd, terminate rf_in and rf_out in 50 ohm (no RF is needed), and hold pd low,
   adapt_en high and test_en low. adapt_en must be high, because the bias bit checks that the
   first stage's bias follows the comparator.
2. Wait at least 100 ns after pd falls, so that the bias and the ladder have settled.
3. Run tclk at up to 50 MHz and raise test_en while tclk is low.
4. Count the rising edges of tclk from the first one after test_en rises, which is edge 1. Bit b
   of the word (b = 0 to 12) is driven on scan_out after edge 196 + b and holds until the next
   rising edge, so strobe it at the falling edge that follows. scan_out is low before edge 196 and
   after edge 209. The test-mode bench loads scan_out with 50 fF, the input of an output pad cell
   and its wire, and reads the right word with it at all four corners. Feed scan_out to an on-chip
   output pad cell, not straight to a bare pad. Its driver is an sg13g2_buf_2 and no larger load
   was run, while the strobe comes only 10 ns after the edge that launches the bit at 50 MHz.
5. Lower test_en to end the test. It resets the sequencer, which also returns the detector to its
   sense follower.

| Bit | Field | Meaning |
|---|---|---|
| 0 | start | always 1 |
| 1 | trip found | the comparator tripped on the up sweep |
| 2 to 5 | trip tap | most significant bit first |
| 6 | release found | the comparator released on the down sweep |
| 7 to 10 | release tap | most significant bit first |
| 11 | bias bit | bias_hi equalled cmp at every tap, and each tap's two samples agreed |
| 12 | pass bit | set by the sequencer by the rules below |

The pass bit is set when both found flags and the bias bit are set, the trip tap is 4 to 11 (taps
that stand for output levels within 2 dB of 0 dBm), and the trip tap exceeds the release tap by at
least 2, which a comparator without hysteresis fails. A die passes when the start bit and the pass
bit are both 1. The trip tap of a healthy die is 7 or 8, because the rising threshold lies close to
tap 7's level at some corners.

## Performance over corners

The table below comes from the CI run named above. The gain, S-parameters and stability are
small-signal runs in both bias states. The maximum-bias state is set by holding the detector node
50 mV above the trip tap through 100 ohm, which also changes the detector's load on rf_out, so the
phase step includes that change. The P1dB and PAE come from a 28 GHz input ramp with adaptation
on. The trip and release come from a 28 GHz ramp that rises through 0 dBm at 0.25 dB/ns and falls
back at 0.5 dB/ns, each read just before the cmp edge. The release and the hysteresis therefore
include the comparator's delay at these rates, and are not static thresholds. A slower envelope
releases at a higher level and sees less hysteresis than the table gives. The wake and loop
readiness come from a pd release with RF present, and the power from a 1 us transient without RF.
The two-tone bench runs at every corner, with the level of each mode's tones set to -1 dBm.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Gain at 28 GHz, default bias (dB) | 29.7 | 26.4 | 23.9 | 32.6 |
| Gain step to maximum bias (dB) | 0.59 | 0.65 | 0.67 | 0.56 |
| Phase step to maximum bias (deg) | +1.58 | +1.91 | +1.29 | +1.09 |
| S11, default bias (dB) | -24.9 | -19.7 | -16.1 | -22.7 |
| S22, default bias (dB) | -3.9 | -3.5 | -3.5 | -4.2 |
| Least Rollett k, 0.1 to 110 GHz | 16.92 | 29.45 | 53.87 | 11.69 |
| Output P1dB, adaptive bias (dBm) | 8.15 | 7.52 | 6.94 | 8.02 |
| PAE at P1dB (%) | 14.8 | 16.7 | 12.2 | 9.7 |
| IMD3 at -1 dBm tones, frozen bias (dBc) | -38.9 | -33.0 | -31.7 | -38.8 |
| IMD3 at -1 dBm tones, adaptive bias (dBc) | -46.0 | -41.8 | -37.3 | -42.4 |
| IMD3 improvement at -1 dBm tones (dB) | 7.08 | 8.70 | 5.52 | 3.58 |
| Loop lag, 0 dBm crossing to 90% of the step (ns) | 0.68 | 1.08 | 0.98 | 0.49 |
| Trip, output power (dBm) | -0.00 | +0.43 | -0.17 | -0.23 |
| Release, output power (dBm) | -1.14 | -1.19 | -1.62 | -1.34 |
| Hysteresis (dB) | 1.14 | 1.61 | 1.46 | 1.10 |
| Wake to gain within 1 dB (ns) | 8.8 | 13.7 | 11.9 | 6.2 |
| Loop ready after the pd edge (ns) | 38.7 | 37.4 | 48.6 | 35.6 |
| Quiescent power (mW) | 42.1 |  |  | 62.0 |
| Power-down current, tclk running (uA) | 0.82 |  |  | 5.55 |
| Test mode trip tap | 8 | 8 | 7 | 8 |
| Test mode release tap | 5 | 4 | 4 | 5 |
| Test mode word errors | 0 | 0 | 0 | 0 |

The table was printed by `python3 -m kalvar_meas.datasheet build/signoff/kalvar/spec` in the CI
run's folder. Over the 16 mismatch samples of that run at tt, the gain was 29.1 to 30.9 dB, the trip
-0.41 to +0.24 dBm and the hysteresis 1.09 to 1.21 dB.

### Peak collector-emitter voltage

The kit rates npn13G2 at 1.6 V collector to emitter with the base open. Every bottom device is
driven from the low DC impedance of its mirror node and every top device from a bypassed base, so
each device can swing past its open-base rating. The table gives the largest Vce of each device
group of the signal path at fast_hot, on the p1db bench's ramp, at output P1dB and 3 dB of input
beyond it.

| HBT | Peak Vce at P1dB (V) | Peak Vce 3 dB beyond (V) |
|---|---|---|
| VGA, bottom | 0.78 | 0.80 |
| VGA, top | 0.76 | 0.77 |
| PA, bottom | 0.72 | 0.75 |
| PA, top | 1.71 | 1.96 |

The output stage's top devices reach 1.71 V at P1dB, above the 1.6 V open-base rating, and 1.96 V
3 dB beyond it. They reach 1.71 V at tt too, 1.62 V at slow_cold and 1.54 V at slow_hot, because
the output stage now holds its top base 50 mV below vcc and reaches about 1 dB more output. At the
envelope peak of two -1 dBm tones they stay near 1.5 V. The design relies on the low base
impedance for swings beyond the open-base rating, but no breakdown model of the kit was simulated
here, so continuous operation at or beyond P1dB is outside what this datasheet covers. The
detector's followers, the mirrors and the bias cell stay at or below the supply (domain bench, at
most 1.55 V).

## Adaptive bias and IMD3

With adapt_en high the comparator raises the first stage's bias when the output envelope passes
0 dBm, and lowers it again when the output falls below -1.1 to -1.6 dBm on the trip bench's
0.5 dB/ns down ramp. The gain step between the states grows on
a slow die at low vdd, because an NMOS sink on a divider of bias_hi returns less of the step there,
and it carries a phase lead from the switched input trim capacitor, which cancels part of the
output stage's AM-AM and AM-PM near compression.

| Figure | tt | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|
| Gain step / phase step to maximum bias (dB / deg) | 0.59 / +1.58 | 0.65 / +1.91 | 0.67 / +1.29 | 0.56 / +1.09 | CI run, sparam |
| IMD3 frozen / adaptive, worse sideband, -1 dBm tones (dBc) | -38.9 / -46.0 | -33.1 / -41.8 | -31.7 / -37.3 | -38.8 / -42.4 | CI run, twotone, extracted core |
| IMD3 improvement, -1 dBm tones (dB) | 7.08 | 8.70 | 5.52 | 3.58 | same |
| Loop lag, 0 dBm crossing to 90% of the current step (ns) | 0.68 | 1.08 | 0.98 | 0.49 | same |
| IMD3 improvement, model (dB) | 6.73 | 8.50 | 6.62 | 4.36 | tt: the CI run; other corners: `make sweeps` on the netlist of 7fad244, each fitted at its corner |
| Best step and lead on the model (dB, deg), and its improvement (dB) | 0.4, 1.5: 12.9 | 0.8, 1.5: 9.3 | 1.0, 3.0: 12.2 | 0.4, 3.0: 14.0 | same, corner scan |

The specification sets the improvement at tt, where it is met with 1.1 dB of margin, and the
project holds it to 6 dB at the other three corners too. slow_cold meets that, slow_hot and
fast_hot do not. On the corner scan of the model, the step and lead delivered at slow_hot lie just
inside the 6 dB band, but the model reads 1.1 dB above the transistors there, and its best point
needs 1.0 dB of step, above the 0.7 dB that the VGA's own row allows. At fast_hot the band starts
near 1.5 degrees of lead at the delivered step, and the trim capacitor gives about 1 degree. The model agrees with the transistors within 0.35 dB at tt in the CI
run (goal model_agreement_db, at most 2 dB), and within 1.1 dB at slow_hot and 0.8 dB at fast_hot.

The improvement depends on the tone level, because a step switched on only at the envelope's
peaks adds its own IM3 where the peaks just cross the trip point. At tt the transistor two-tone
bench gives -12.4 dB at -4 dBm tones and +2.4 dB at +1 dBm (`make imd3-levels` on the netlist of
7fad244). The model gives -15.2 and +3.7 dB there. Set adapt_en high only where the adaptive IMD3
lies below the frozen one. From the model's level sweeps (`make sweeps`, the same runs as above),
that is:

| Corner | Tone level with the adaptive IMD3 below the frozen (dBm) | Largest improvement on the model (dB) |
|---|---|---|
| tt | -1.6 to at least +3.0 | 11.5 at -0.5 dBm |
| slow_cold | -2.4 to at least +3.0 | 8.4 at -1.0 dBm |
| slow_hot | -2.9 to at least +3.0 | 6.8 at -1.5 dBm |
| fast_hot | -1.7 to at least +3.0 | 4.9 at -0.5 dBm |

The sweep ends at +3 dBm a tone, so the upper edge is at least that. Below the lower edge the loop
trips only on the envelope's highest peaks, and the adaptive IMD3 is then worse than the frozen one
(by 12.4 dB at -4 dBm tones at tt on the transistors). Hold adapt_en low below -1.6 dBm a tone at
a typical die, and below -1.6 dBm at every corner if the die's corner is not known. The table was printed by `python3 -m
kalvar_meas.datasheet SPEC_DIR build/model/model_sweeps.csv`.

![IMD3 against tone level](plots/imd3_levels.png)
![Model over the corners](plots/model_levels.png)
![Model corner scan](plots/model_corner_scan.png)
![Model against the gain step](plots/model_gain_step.png)

## Power and wake

| Figure | Value | Corner |
|---|---|---|
| Quiescent power, both supplies (vcc 22.9 mA, vdd 6.4 mA) | 42.1 mW | tt |
| Quiescent power, both supplies | 62.0 mW | fast_hot |
| Power-down current, both supplies, tclk at 50 MHz | 5.55 uA | fast_hot |
| Wake to gain within 1 dB of final | 6.2 to 13.7 ns | all four |
| Loop threshold within 0.2 dB of final after the pd edge | 35.6 to 48.6 ns | all four |

Power-down (pd high) turns off every bias current and the sequencer's clock, and leaves leakage
only, with tclk running or not. After pd falls the gain is back within 1 dB in under 14 ns, but
the comparator's threshold needs up to 48.6 ns (slow_hot), so the first 50 ns of a burst may see
the bias frozen at default. The output P1dB with the bias frozen at default is 7.34 dBm at tt,
against 8.15 dBm with adaptation on (`make compression` on the netlist of 7fad244).

## Curves

![S-parameters](plots/sparameters.png)
![Compression, adaptive and frozen bias](plots/compression.png)
![Two-tone spectrum](plots/twotone.png)
![VGA layout](plots/layout_vga.png)
![Detector layout](plots/layout_det.png)
![Comparator layout](plots/layout_comp.png)
![Routed sequencer](plots/seq_layout.png)
