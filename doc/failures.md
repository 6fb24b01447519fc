# Design failures

Each entry is a failure met while building Kalvar, with its cause and the fix that went in. Figures
are from the typical corner on the schematic unless a corner is named.

## RF chain

**Interstage loaded the VGA too lightly.** The first match_mid presented about 1.8 kohm to the VGA
collector, so the VGA compressed before the output stage (output P1dB -5.6 dBm, top Vce down to
0.09 V). match_mid was redesigned for low loss into the output stage's base of about 2 ohm, so the
VGA works as a transconductor. The cascade gain rose to about 34 dB and match_mid now loses 3.2 dB.

**Output T cannot reach 26 to 30 ohm in parallel form.** From a 50 ohm load, the L-L-C T (series
coil, shunt coil to vcc, series capacitor) only raises the parallel load resistance; 26 to 30 ohm of
real part comes with about +j25 ohm, which is 50 to 57 ohm in parallel form. The reviewed topology
was kept, because it still gives about 7 dBm of output P1dB with adaptation on (limit 5 dBm).

**Mirror ratio of 10 at equal current density.** It would need a reference of under one emitter
or a VGA of 80 emitters. A shared emitter resistor under the reference diode sets the ratio at
unequal density, which holds over temperature only with a PTAT reference current.

**Gain step too small.** A reference diode of 5 plus 1 switched emitters gave a current ratio of
only 1.10, because of the switch drop and the VGA's emitter resistance. The diode is now 3 plus 1,
with the switch width tuned, for a ratio of 1.107 and a 0.62 dB step.

**Output stage unstable at the fast, cold corner.** At ff and -20 C the whole-circuit sparam bench
gave k_min -4.4 and B1_min -0.17 at 18.8 GHz, with |S22| of 1.05. The inductive drive of match_mid
at the bottom bases made the output cascode show a negative output resistance near 19 GHz. A lossy
bypass at the cascode base and emitter degeneration did not cure it. A 30 ohm rsil resistor in
series with each bottom base makes the stage alone unconditionally stable at every corner (k_min
28.7 for the whole macro at fast -20 C) for about 1 dB of gain.

**Trim capacitor too large.** A 60 fF input trim capacitor gave a 3.8 dB, 17 degree step, because
the VGA input capacitance moves only about 1.8 fF between the bias states. It is now 2.1 fF.

**Switched mirror too slow for the envelope.** On the whole-circuit two-tone run the VGA took
about 0.85 ns from the bias_hi edge to 90% of its current step. The mirror node saw about 206 ohm
(reference diodes on a shared 131 ohm emitter resistor) against 1 pF of bypass and the input match.
The mirror now sets its ratio by emitter count alone (one reference emitter for eleven in the
stage), the bypass is 0.2 pF with the input match retuned, and the ratio step diverts about 32 uA
through a second diode and an rppd resistor. The VGA block bench gives 222 ps from the bias_lo edge
at tt and 254 ps at slow_cold. The input match now loses about 4.6 dB more, so the gain is 27 dB.

**VGA current follows the envelope.** Self-biasing moves the VGA's DC current by about 8% with
the 100 MHz envelope, which blurred the step in a single run. The block bench subtracts a run with
the bias frozen and the same tones.

**VGA devices that could not be drawn.** The VGA's stage used one Nx=11 and one Nx=8 npn13G2,
but the kit draws npn13G2 as a fixed cell of one emitter and LVS multiplies only m, so no layout
could match the netlist. Every HBT of the VGA is now its own Nx=1 instance (eleven stage, eight
cascode, one reference and one share diode), which also gives each emitter its own mismatch draw.
On the schematic with its estimated wire loads this moved the tt figures of the whole-circuit
sparam bench only slightly (28.34 dB, a 0.373 dB step with 1.49 degrees of lead). The mirror
keeps one reference emitter, because a larger reference against 22 stage emitters halved their
density and detuned the input (S11 -2.6 dB, 2.3 dB less gain). Over the 16 fixed-seed samples at
tt with the extracted VGA the gain spreads from 26.0 to 28.0 dB (sigma 0.60 dB), the step from
0.427 to 0.474 dB and its lead from 1.32 to 1.77 degrees.

**Extraction moved the step's phase.** The first extracted VGA, simulated in the whole-circuit
sparam bench at tt, gave the step only 1.16 degrees of lead against 1.50 on the schematic. The
extraction puts 12.9 fF on mid, 11.7 fF on the cascode base and 8.9 fF on vga_base, where the
schematic had estimated 8, 5 and 10 fF. match_in's shunt coil fell from 300 to 240 pH, which
moved the input match from 24.3 GHz to 28 GHz (S11 -24 dB). The two-tone bench at tt, run on
copies whose VGA current probe reads match_mid's feed coil, then set the step. With the
extracted VGA a 0.38 dB step with 1.44 degrees of lead improved IMD3 by 6.69 dB, 0.43 dB with
1.39 degrees by 6.68 dB, 0.39 dB with 1.64 degrees by 7.62 dB, 0.41 dB with 1.84 degrees by
7.75 dB, and 0.34 dB with 2.16 degrees by only 5.47 dB. The schematic, which now has no wire
loads, gives the step about 0.3 degrees more lead than the extraction, so the final sizes sit
below the best extracted point: a 2.2 um (7.3 fF) trim capacitor and a 2.8 kohm share resistor.
They give 7.55 dB with the extracted VGA (0.444 dB, 1.59 degrees) and 7.56 dB with the schematic
(0.414 dB, 1.88 degrees).

**Share path slow to let go.** With the faster comparator, the whole-circuit two-tone run at tt
still took 0.31 ns from the bias_hi edge to 90% of the VGA current step. A probe of the vga_step
block deck at tt showed the mirror node itself reaching 90% of its 2.8 mV step only 290 ps after
the bias_lo edge, because the open step switch left the share diode's emitter (eshare) and the
switch drain floating. They charged up on the diode's own dying current, so the share current
decayed hyperbolically rather than stopping. The switch is gone. The share resistor now hangs
from bias_hi, the output of the glue inverter, which pulls it to vdd and reverse-biases the share
diode within about 20 ps. The block deck then gives 57 ps from the bias_lo edge (250 ps before)
and 127 ps from the cmp edge, with the mirror node overshooting its step by about 20% for a few
tens of picoseconds. The share resistor is 2.6 kohm for the inverter's higher on-resistance
(mirror ratio 1.057). On the whole circuit at tt (extracted VGA, schematic det and comp) the
sparam bench gives a 0.429 dB step with 1.65 degrees of lead, and the two-tone bench a loop lag
of 0.82 ns (1.06 ns before) and an IMD3 improvement of 8.94 dB (8.26 dB before).

**VGA row judged with a stale glue gate.** When the glue's bias_hi became a NOR with pd_int, the
VGA's own deck (benches/cells/vga_step.sp) and the block decks still drew it as the old inverter,
whose weaker pull-down left less share current, so the vga configuration read a 0.418 to 0.469 dB
step while the whole-circuit sparam bench read 0.473 dB at tt. The decks now draw the NOR's
devices, and `signoff run signoff/vga.toml` gives 0.463 to 0.514 dB.

**First VGA layout refused by DRC and LVS.** The kit's deck reported TopMetal1 narrower than
1.64 um at the via stacks to the MIM top plates, a Via4 under a MIM bottom plate, and a notch
between a TopMetal1 tab and a via pad. LVS did not see xr_share as a resistor, because Magic
writes rppd without its EXTBlock layer (111/0). The via pads on TopMetal1 are now 1.7 um, the
bottom plates are reached by a Metal5 tab from a stack outside the plate, and the layout script
adds EXTBlock over each rppd after Magic has written the GDS.

**Step and lead fixed over the corners.** The model fitted at each locked corner from the
netlist of 80e43e4 (`signoff sim benches/datasheet.toml model_corners`, then the corner scan of
`make sweeps`) improved IMD3 at -1 dBm tones by 9.64 dB at tt but only 3.08, 3.55 and 3.89 dB at
slow_cold, slow_hot and fast_hot. The scan placed the best points at 0.6 dB and 1.5 degrees (tt),
1.0 dB and 0.5 degrees (slow_cold), 1.4 dB and 3.5 degrees (slow_hot) and 0.8 dB and
4.5 degrees (fast_hot), while the VGA gave 0.46 to 0.52 dB with 1.0 to 1.7 degrees of lead, the
lead falling as temperature rose. Every best step but tt's lies above the VGA's own 0.7 dB row.

Probes of the VGA's own deck (benches/cells/vga_step.sp) on the schematic at the four corners
split the step into its parts. With the trim switch's source moved to vga_bias, where the switch
stays off at tt and at the slow corners, the mirror step alone gave 0.36 to 0.38 dB with 0.3 to
0.5 degrees of lag, so the trim capacitor gives about 2.2 degrees of lead but only 0.06 to
0.13 dB. The following were tried for a lead that grows with temperature, and none
was kept:

- The trim switch's source on vga_bias, on a divided Vbe, or its gate on a divider of bias_lo
  (rhigh over rppd), so that it conducts less when cold. Near its threshold the switch follows vdd
  and the NMOS process at least as much as temperature, so slow_hot got no more lead than tt, and
  a partly conducting switch loses lead (0.90, 0.05, 0.13 and 0.92 degrees at tt, slow_cold,
  slow_hot and fast_hot with the source at half of vga_bias).
- A resistor in series with the switch. The lead falls steadily with the series resistance
  (1.68, 1.05, 0.30, -0.41 and -0.69 degrees at tt for 0, 200, 500, 1000 and 2000 ohm) and the
  step peaks near 500 ohm, so the resistors' own temperature and process spread (rhigh at most
  -35% to +39% over the corners) moves the lead by well under a degree.

A sink from vga_bias to mid, gated by bias_hi, made the step follow the corners in the order
that the output stage needs (slow_hot, slow_cold and fast_hot above tt), but it is off when hot,
so fast_hot took the largest step and the least lead (0.72 dB, 0.7 degrees). The share resistor
is now 1.15 kohm, and a long NMOS sink from vga_bias, gated from a divider at 0.62 of bias_hi,
returns 4 to 5 uA of the share at the slow corners, 9 uA at tt and 12 to 18 uA on the fast
process at maximum bias. A first sink of 0.5 by 1.5 um left only 0.30 dB (schematic) at ff and
-20 C, so it is now 2 um long. `signoff run signoff/vga.toml` at 85782f5 gives 0.590, 0.653,
0.670 and 0.564 dB with 1.42, 1.72, 1.14 and 0.96 degrees at tt, slow_cold, slow_hot and
fast_hot. The refitted model gives 13.31, 4.11, 4.61 and 4.38 dB of improvement. The lead still
falls with temperature, which a static setting of the trim has to correct.

On the whole circuit at 85782f5, `signoff sim signoff/kalvar.toml sparam --samples 0` gives steps
of 0.587, 0.654, 0.671 and 0.558 dB with 1.58, 1.91, 1.30 and 1.09 degrees of lead at tt,
slow_cold, slow_hot and fast_hot, and 0.399 to 0.619 dB at the four crossed corners
(`signoff sim benches/crossed.toml sparam`, least at fast_cold). The two-tone bench at tt gives an
improvement of 11.51 dB (9.68 dB before) and a loop lag of 0.693 ns, and at slow_cold, slow_hot
and fast_hot 4.65, 4.55 and 4.13 dB (3.47, 3.60 and 3.43 dB before), the p1db bench at slow_hot
5.90 dBm (5.65 dBm before), and the power bench 38.0 mW at tt. The larger share slows the
mirror's release at the slow corners. The block deck benches/blocks/vga_step.sp at slow_hot takes
246 ps from the bias_lo edge to 90% of the falling step against 198 ps before (288 ps with the
share alone, without the sink), and the model's fit at slow_hot reads 0.44 ns against 0.29 ns.

**Frozen IMD3 spread over the corners.** With -1 dBm tones the frozen IMD3 was -36.4 dBc at tt
but -30.3 and -29.6 dBc at slow_cold and slow_hot (make imd3-corners), and 12% more stack current
had moved slow_hot by only 0.2 dB. The RF chain was probed alone, with its references from the bias
cell and default bias, on a slow single-tone ramp (benches/blocks/pa_stages.sp). Each node was
demodulated over ten-cycle windows, and each stage's gain compared between a small-signal window
and the window at +5 dBm of output, the envelope peak of two -1 dBm tones. The VGA is taken as a
transconductor, from rf_in to its collector current:

| Corner | Stack DC (mA) | VGA DC (mA) | VGA compression (dB) | Output stage compression (dB) / AM-PM (deg) | Chain (dB) | Least top Vce (V) | pa_bias shift (mV) |
|---|---|---|---|---|---|---|---|
| tt | 16.4 | 3.9 | 0.14 | 0.32 / -1.6 | 0.36 | 0.23 | -0.6 |
| slow_cold | 10.6 | 2.9 | 0.44 | 0.64 / -2.7 | 0.85 | 0.28 | -1.0 |
| slow_hot | 16.4 | 4.0 | 0.43 | 0.65 / -3.1 | 0.97 | 0.24 | -1.7 |
| fast_hot | 25.5 | 5.3 | 0.03 | 0.34 / -3.7 | 0.48 | 0.20 | -0.4 |

At every corner the collector swung 0.62 to 0.63 V at the peak, and the top device's Vbe there was
0.81, 0.82, 0.75 and 0.78 V. The VGA's collector current peaked at 3.4, 4.5, 5.2 and 2.7 mA. The
mirror node pa_bias moved by under 2 mV and the stack's base current by 3 to 7 uA (beta 280 to
720), so the bias node is not the cause. Four further probes on the same ramp split the rest.
Lifting only the collector feed by 0.1 V (vsupply_out in the chain include) cut the output stage's compression at slow_hot from 0.65
to 0.52 dB, while lifting the whole stage supply by 0.1 V (bottom headroom) left it at 0.64 dB. At
slow_cold, 0.2 mA more reference from a current source into iref_pa (stack 18.8 mA) cut it from 0.64 to 0.31 dB, while the collector
lift gave only 0.59 dB. Each corner thus compresses for its own reason, all in or around the
output stage:

- At slow_cold the stack ran at 10.6 mA. The reference is PTAT, and the rsil resistor under the
  reference diode has a positive temperature coefficient, so the mirror ratio also fell at -20 C.
- At the hot corners the top device's base sits at vcc and its collector swings about 0.62 V below
  vcc at the peak, so its base-collector junction is forward biased by the whole swing at every
  corner, and at 85 C it conducts. This also gave the large AM-PM at fast_hot.
- At both slow corners the output stage's gain is 2.4 to 3.4 dB lower, so the VGA's collector
  current peaked at 1.5 and 1.3 times its DC. The VGA saw only about 6 ohm from match_mid, whose
  126 pH shunt coil took much of its current past the output stage's base.

**Fix of the corner spread.** Three changes, each at one of these causes. The reference diode's
emitter resistor is now rhigh, whose negative temperature coefficient raises the mirror ratio at
-20 C and lowers it at 85 C, for a stack current of 18.6, 15.0, 16.0 and 21.7 mA at tt, slow_cold,
slow_hot and fast_hot (benches/blocks/pa_bias_op.sp). One emitter at the stack's density draws
its current through an 80 ohm top-base ballast, which holds the top base about 50 mV below vcc and
is cut with pa_bias in power-down. match_mid's shunt coil is 300 pH, which gives about 2.4 dB more
gain at every corner, with k_min still above 17 at tt on the block bench (benches/blocks/rf_sparam.sp). The frozen
two-tone run of the chain alone (benches/blocks/pa_twotone.sp), which gave -36.8, -30.4, -29.8 and
-37.2 dBc before against -36.4, -30.3, -29.6 and -33.8 dBc on the whole circuit, now gives -39.0,
-34.4, -32.0 and -38.9 dBc. A larger top-base drop (0.13 V) helped only fast_hot, most likely because at
slow_hot the bottom device then reached its own knee at 1.45 V of vcc (least bottom Vce 0.45 V). A series coil of 40 pH
with the shunt coil at 300 pH gave 5 dB more gain and -41.4 dBc at tt, which would leave the
step between the bias states far larger than tt needs.

On the whole circuit with the extracted core (`signoff sim signoff/kalvar.toml twotone --corner
tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3`, netlist of 6fa7c0b) the change moved:

| Corner | Frozen IMD3 (dBc) | Adaptive IMD3 (dBc) | Improvement (dB) | Gain (dB) |
|---|---|---|---|---|
| tt | -36.4 to -39.1 | -46.1 to -48.3 | 9.68 to 9.25 | 27.4 to 29.9 |
| slow_cold | -30.3 to -34.4 | -33.8 to -41.9 | 3.47 to 7.51 | 23.8 to 27.0 |
| slow_hot | -29.6 to -31.9 | -33.2 to -36.6 | 3.60 to 4.67 | 21.6 to 24.0 |
| fast_hot | -33.8 to -39.0 | -37.2 to -42.8 | 3.43 to 3.78 | 30.5 to 32.3 |

The gain is from the sparam bench at the same netlist, which also gives a gain step of 0.455 to
0.515 dB, k_min of at least 4.37 (fast_hot at -20 C) and b1_min of at least 0.0037. pq at tt rose
from 38.2 to 42.3 mW (power bench). Every corner now compresses less, but the spread of the frozen
IMD3 is still about 7 dB, now between tt and fast_hot on one side and slow_hot on the other. Scaled
from the corner scan of the envelope model by the frozen IM3 amplitude, the step that each corner
needs is now about 0.44 dB at tt and fast_hot, 0.72 dB at slow_cold and 0.96 dB at slow_hot.

The other benches on the same netlist, at the four corners unless named (`signoff sim
signoff/kalvar.toml BENCH --samples 0`): op1db 8.03, 7.54, 6.72 and 7.93 dBm (7.20, 6.25, 5.65 and
6.66 before), wake 8.85, 13.9, 11.9 and 6.17 ns, start-up at most 10.5 ns, every domain row met
(HBT Vce at most 1.55 V static), ipd 5.49 uA at fast_hot, trip -0.058 dBm and hysteresis 1.06 dB
at tt, no burst errors at tt, slow_cold and slow_hot, and the VGA's own step 0.462 to 0.514 dB
(`signoff run signoff/vga.toml`). The model bench
at tt gives a frozen IMD3 of -39.06 dBc against -39.10 on transistors, but an improvement of
11.4 dB against 9.25 dB. At tt the p1db deck's ramp now ends 0.03 dB short of the 3 dB of
overdrive that its post needs, so the run reports op1db and then fails. A copy of the deck whose
ramp runs 4 ns and 2 dB further, at the same 0.5 dB/ns, gives the same op1db and its overdrive
figures. The top device's peak Vce at P1dB is now 1.65 to 1.70 V at tt, slow_cold and fast_hot
(1.52 V at slow_hot), above the kit's vce_max of 1.6 V, because P1dB is 0.8 to 1.3 dB higher and
the top base sits 50 mV lower. At the envelope peak of -1 dBm tones it stays near 1.5 V.
On the stage probe at slow_hot the chain now compresses by 0.69 dB with -2.6 degrees at the
envelope peak (0.97 dB and -2.7 degrees before), the VGA by 0.24 dB (0.43) and the output stage by
0.53 dB with -3.0 degrees (0.65 dB, -3.1 degrees). What is left at slow_hot is the output stage's
knee with 1.45 V of vcc, shared between the top and bottom devices, and its AM-PM at 85 C.

**Mirror resistor off rhigh.** The specification builds the circuit on rppd, rsil and cap_cmim, and
rhigh is none of them, so the output stage's mirror resistor moved to rppd, whose resistance is
nearly flat in temperature. The stack then runs at 19.0, 13.1, 16.7 and 27.4 mA at tt, slow_cold,
slow_hot and fast_hot (benches/blocks/pa_bias_op.sp), against 18.6, 15.0, 16.0 and 21.7 mA on rhigh.
The frozen two-tone run of the chain alone (benches/blocks/pa_twotone.sp) gives -38.9, -33.4, -32.1
and -38.8 dBc, against -39.0, -34.4, -32.0 and -38.9 dBc on rhigh, so rppd gives up 1 dB at
slow_cold alone. Holding the stack flat at -20 C on rppd would need a reference current with less
PTAT in it, which the bias cell does not make today.

**IMD3 at the corners with both changes.** With the output stage's corner fix (mirror resistor on
rppd) and the process-following VGA step together, the two-tone bench (`signoff sim
signoff/kalvar.toml twotone --corner tt,slow_cold,slow_hot,fast_hot` at 52a7e0c, extracted core)
gives:

| Corner | Frozen IMD3 (dBc) | Adaptive IMD3 (dBc) | Improvement (dB) | Step (dB) / lead (deg), sparam |
|---|---|---|---|---|
| tt | -38.9 | -46.0 | 7.08 | 0.586 / 1.58 |
| slow_cold | -33.1 | -41.8 | 8.70 | 0.654 / 1.91 |
| slow_hot | -31.7 | -37.3 | 5.52 | 0.671 / 1.30 |
| fast_hot | -38.8 | -42.4 | 3.58 | 0.557 / 1.09 |

slow_cold now holds its 6 dB row. The spread of the frozen IMD3 is 7.2 dB, between tt and fast_hot
on one side and slow_hot on the other, so the step was set on the old chain and is now too large at
tt and fast_hot (about 0.44 dB needed there) and too small at slow_hot (about 0.96 dB needed, above
the VGA's own 0.7 dB row). The tt improvement fell from 9.6 to 7.1 dB for that reason, still above
the specification's 6 dB. fast_hot also lacks lead: the model at 85 C wants about 4 degrees, and
the trim switch gives less lead as temperature rises, so a lead that follows temperature needs the
linearizer mode that "Beyond the specification" allows, which is not built. These are the third
recorded attempts at imd3_slow_hot and imd3_fast_hot, after the output stage alone and the VGA step
alone.

A probe of the VGA's sink width on its own deck (`signoff sim signoff/vga.toml step --schematic`
at the four corners, sink at 0.5, 0.8 and 1.2 um) gave steps of 0.559, 0.481 and 0.372 dB at tt,
0.654, 0.621 and 0.575 dB at slow_hot and 0.537, 0.454 and 0.339 dB at fast_hot, with the lead at
fast_hot rising from 1.18 to 1.36 and 1.61 degrees. A wider sink would bring tt and fast_hot
toward the 0.44 dB they now need, but it also takes step from slow_hot, which already has too
little, and at 0.8 um it would take the step at the crossed corner fast_cold (0.399 dB on the
whole circuit with 0.5 um) below the gain_step row's 0.346 dB. The sink stays at 0.5 um, so the
stretch row imd3_margin (7.5 dB at tt) is missed at 7.08 dB. The step has to follow the output
stage's compression more steeply than the sink's threshold and vdd do, which the next design of
the step must take up together with the lead.

## Envelope loop

**Comparator four times too slow.** The first comparator (PMOS pair into diode loads, a current
mirror and a transimpedance inverter) took about 1.2 ns from the envelope crossing to the cmp edge,
against about 0.3 ns in the loop budget. Its output node rested at a rail and needed about 0.4 V of
swing from a small current. It was replaced by a folded PMOS front end into 2 kohm rppd loads, two
NMOS gain stages and a held inverter, at 1.27 mW. The two-tone block bench now gives 0.71 to 0.73 ns,
so the loop is still slower than its budget.

**Reference kicked by the input pair.** Gate charge through the tap switch raised the comparator's
reference about 6 mV during each crossing, which alone cost about 0.14 ns. A 1 pF capacitor on the
reference and wider tap switches fixed it.

**cmp high at power-up.** With vdd still near 0.8 V the first comparator sat with cmp high, so the
VGA was set to maximum bias during the supply ramp. A bias flag now holds cmp low until the
comparator's reference current has settled.

**Power-down leak through the comparator.** Pulling the single-ended node low in power-down opened
a path from vdd through the second stage, 321 uA. That node is now parked high and the held
inverter has a footer switch.

**Detector sinks short of the replica.** The follower sinks ran at 0.16 V of Vds against 0.33 V at
their diode, which left a 1.4 mV sense-to-replica offset. Longer sinks and a replica ratio of 1.435
cut it to -0.68 mV.

**NMOS comparator input impossible.** The follower bases must stay below vdd, which keeps v_det
near 0.1 to 0.2 V, so the comparator input pair is PMOS.

**Phase-neutral gain step left the IMD3 improvement near 2 dB.** With the faster loop, a 0.5 dB
step held within 0.25 degrees of phase improved IMD3 by only 1.8 dB at tt, and smaller steps (0.17
to 0.29 dB) by 2.4 to 2.9 dB. The frozen run showed why: at the envelope peak the output stage
compresses by only about 0.28 dB but lags by about 1.5 degrees, and a phase-neutral step cannot
cancel that. A share resistor of 4.8 kohm (step 0.37 dB) with a 5.5 fF trim capacitor on a 4 um
switch gives the step about 1.4 degrees of lead, which cancels most of the output stage's AM-PM.
This search ran the whole-circuit two-tone bench ten times at tt; the best gave 6.65 dB.

**Trip spread under mismatch.** The fixed-seed mismatch run of the trip bench at tt spreads the trip
from -2.66 to +1.84 dBm (sigma 1.58 dB), against a random budget of 0.7 dB at 3 sigma, so the
trip_mismatch row is missed. The followers (four instances a side) and the comparator pair (25 um2 a
device) come to about 0.2 dB of sigma, estimated from their sizes. The ladder current path of the
bias cell runs through NPN mirrors of single instances, whose 10% area sigma alone moves a 100 mV
tap by about 10 mV (0.7 dB); it is the likeliest cause and is not yet fixed or confirmed by a run
per device. With eight followers a side, the 16-sample ready run at tt gives a threshold sigma of
20.4 mV (1.3 dB at 15.5 mV/dB) and a slope from 11.5 to 19.8 mV/dB, while the sense-to-replica
offset sigma is 2.85 mV (0.18 dB), 3.41 mV with four. The threshold and the slope move together,
which points at the ladder current.
The bias cell's ladder current path was then rebuilt without HBT mirrors or subtraction (see
Bias). The trip bench's mismatch run at tt on the schematic core then gave -0.39 to +0.56 dBm (sigma
0.25 dB), with the release seen on every sample and 1.52 to 1.69 dB of hysteresis.

**Loop not ready 50 ns after power-down at slow_cold.** On the whole-circuit ready bench at
slow_cold the threshold settled within 0.2 dB only 136 ns after the pd edge, and the first envelope
period of the burst bench was missed. Probes showed the followers starved, not the sinks: vb_ref was
0.31 V 8 ns after the edge and 0.69 V at 50 ns, the bases lagged further (rep_b 0.23 V at 38 ns),
and rep_e sat at 20 mV with v_det near 0 until then. Three things were slow. The PMOS feed switches
barely conduct until vb_ref passes their threshold, the base reference had 10 uA for 0.3 pF and the
bases, and iref_det carried 340 um2 of sink gates. The feeds are now transmission gates, the
reference runs at 80 uA into four diodes and 1.9 kohm with 0.15 pF, and the sinks and their diode
have 1 um channels. The rise of rep_e and the ladder through the burst was the same slow settling.
With the later change to the bias flag, the ready bench gives 28.2 ns at tt, 33.8 ns at slow_cold,
41.7 ns at slow_hot and 27.2 ns at fast_hot (schematic), and the burst bench at slow_cold follows all
three envelope periods with no error.

**Ladder moved by the burst.** With the start-up fixed, a probe of the burst bench at slow_cold
shows rep_e steady within 2 mV and vb_ref within 2 mV, but the ladder drop v_trip - rep_e rises from
105.0 to 110.3 mV over the first envelope period and falls to 98.4 mV after the burst. The detector's
own paths are not the cause. In a run of the loop_twotone block deck at slow_cold, with ideal
supplies and reference currents and the tones raised to -1.7 dBm each (+4.3 dBm peaks) from 5 ns,
rep_e moves 0.02 mV and v_trip 0.08 mV. A later probe of the burst bench at slow_cold, with the
rebuilt ladder current, showed that current steady within 0.1 uA through the burst (19.57 to
19.65 uA period by period) while v_trip - rep_e still read 107.3 mV before the burst, 112.6, 108.5
and 107.2 mV in its three periods and 100.4 mV after it. The same run with an ideal 19.6 uA
ladder source gave the same figures, so the movement comes from the detector and comparator side
of the taps, not from the bias cell. It is about 0.3 dB of trip in the first period and is still
open; the burst bench has no errors at slow_cold.

**Follower sinks near triode at slow_cold.** The emitters sat near 0.09 V at slow_cold, at the edge
of saturation for the sinks. The reference resistor now lifts them to 0.17 V at slow_cold and 0.20 V
at tt, which the comparator's PMOS pair still accepts. The replica sink is 1.44 times the sense sink,
not 1.4, because the sinks run at half the diode's Vds. The det_coupling block bench gives a
sense-to-replica offset of +0.34 mV at tt, -0.31 mV at slow_cold and +0.96 mV at fast_hot. On the
whole circuit the offset reaches -2.7 mV at slow_cold and +3.5 mV at fast_hot, because the bias
cell's iref_det is PTAT while the ladder current, which also flows in the replica sink, is not.

**Taps slow to charge after power-down.** Each tap charged through about 4 kohm into 1 pF of its own
and the comparator's 1 pF reference capacitor. Both are now 0.3 pF. The reference is then kicked
about 7 mV by the input pair's gate charge on an envelope ramp, which costs about 0.13 ns of
comparator delay. What settling remains after 30 ns is the ladder current itself: on the ready bench
at tt the ladder drop is 4.6% short 28 ns after the pd edge.

**False trip while the comparator biases up.** With a faster bias flag, cmp went high for 3.5 ns
about 20 ns after the pd edge at slow_cold (burst bench, errors = 1, "bias_hi rose on the small
signal"), with v_det 190 mV below the tap. The flag had cleared while the gain stages were still
settling. The flag sink is now 25 uA into 0.2 pF, which clears it 20 ns after the edge at tt and
25 ns at slow_cold, after the stages have settled.

**Comparator offset moved with the corner.** After the gain stages were doubled, the rising threshold
was -1.7 mV at tt and +6.2 mV at fast_hot (comp_dc). The held inverter drew its feedback current
from the last stage's mirror, whose 0.13 um devices gave a Vds-dependent ratio. The mirror is now
0.3 um long and the trim moved to Xmsb, for -1.0 mV at tt, +0.3 mV at slow_cold and +2.3 mV at
fast_hot.

**Bias flag lost on a slow supply ramp.** Once the output inverter was made symmetric, cmp reached
0.63 V on the comp_powerup bench at tt, because the flag's 1 uA pull-up could not follow vdd against
its capacitor. The pull-up is now 1/3.3 um, and cmp stays below 0.17 V at tt and 0.37 V at fast_hot
while unbiased. At the slow corners the bias arrives on that bench with vdd near 0.82 V, too low for
the PMOS pair, and cmp goes high until vdd passes about 0.9 V (0.89 V at slow_cold). The weak output
inverter of the first design would hold it to 0.38 V at slow_cold but adds 0.085 ns of delay, so it
was not restored. This is still open, since it sets the VGA to maximum bias for part of a slow ramp.

**Comparator still slower than its budget.** Twice the current in the gain stages (2.2 mW) and a
plain output inverter bring the comp_delay cell deck to 0.60 ns at tt and 0.75 ns at slow_cold on
the schematic, and the loop_twotone block bench to 0.46 to 0.55 ns from the envelope crossing. A
version without the held inverter was tried and was slower, with offsets from -17 to +11 mV. The
whole-circuit two-tone bench at tt gives a loop lag of 1.10 ns (1.23 ns before) and an IMD3
improvement of 6.87 dB. The drawn comparator gives 1.05 ns at fast_hot, 1.16 ns at tt and 1.47 ns at
slow_cold after extraction, so the loop misses its 0.3 ns comparator budget by a wide margin.

**Long channel tracks on the first comparator layout.** The first layout joined every net at the
row's right end, so its tracks ran the whole 220 um row at 0.5 um pitch. Extraction found 2134 fF of
wiring, with up to 67 fF between neighbouring tracks, and the delay rose to 1.9 to 2.6 ns. Each
net now rises in a gap between devices near its terminals, the tracks are 0.8 um apart and the
resistors lie along the row, for 1217 fF. The MIM capacitors on the reference and the bias flag
were replaced by MOS gate capacitors of the same value, so the block draws no top metal.

**Comparator layout.** The second layout, with its devices in two 220 um rows, gave 1.16 ns at tt
and 1.47 ns at slow_cold on the comp_delay deck against 0.60 ns and 0.75 ns on the schematic, with
1217 fF of wiring over 22,624 um2. On the whole circuit at tt this raised the loop lag to 1.68 ns
and dropped the IMD3 improvement to 5.08 dB. A probe that deleted wiring capacitors from the
extracted netlist of a first compact redraw (0.80 ns) showed where the time goes. With none left the
deck gave 0.51 ns, and single nets moved it by 0.09 ns (o2), 0.08 ns (t1), 0.05 ns (cmpb) and
0.035 ns (cmp), while the fold, load, tail and reference nets moved it by 0.02 ns or less. The held
inverter's nodes sit at 5 kohm, and much of their capacitance lay inside the devices, in outer drain
strips beside the guard ring and in full-length Metal2 via strips beside the source.

The comparator is now drawn in eight rows at most 70 um long, stage by stage from the input pair up
to the output drivers and the bias devices. Each row has its own gate channel below and its own
drain channel above, and a net's tracks in different channels are joined by one Metal5 riser near
the middle of its terminals. The nets of the decision path take the tracks next to the row and the
inner strips of even-fingered devices, and the Metal2 on each source and drain strip is cut to a
central piece. The sinks and the second and third stage tails are drawn as two parallel units, and
the 5 kohm resistor as two 9.5 um halves standing side by side, so its ends meet at the held
inverter. LVS merges both, and cells/comp.spice is unchanged. The extracted comparator now has
723 fF of wiring over 9750 um2.

| Corner | Schematic (ns) | Extracted before (ns) | Extracted now (ns) |
|---|---|---|---|
| tt | 0.60 | 1.16 | 0.71 |
| slow_cold | 0.75 | 1.47 | 0.91 |
| slow_hot | | | 0.81 |
| fast_hot | | 1.05 | 0.68 |

The wiring is still above the 400 fF aimed for. Most of what is left is device metal against the
guard rings on vss and vdd, which a layout with shared guard rings would reduce.

**Comparator rebuilt for the loop budget.** The comparator's share of the envelope loop is 0.3 ns
on the comp_delay cell deck (benches/cells/comp_delay.sp, a 60 mV/ns ramp). Probes of the previous
design at tt found three causes for its 0.60 ns on the schematic and 0.71 ns extracted. The pair's
tail follows v_det up to the crossing, and the gate of Xmin_ref carries about 5.5 fC of that motion
into ref, so ref was 7 mV high at the crossing. With the reference driven by an ideal source the
same netlist gave 0.29 ns instead of 0.40 ns. The charge follows the device area, so a 192/0.13 um
pair of the same 25 um2 kicked ref just as hard. The fold nodes carried about 300 fF at 330 ohm,
and the second stage gained only 1.7. After extraction most of the delay sat on o2, t1 and cmpb,
where the held inverter and the gate stage ran at a few tens of microamps. Deleting the wiring
capacitors of one of these nets from the extracted netlist saved 36 to 57 ps each.

The pair now runs at 800 uA into 1 mA sinks, 60 um cascodes and 500 ohm loads. The second stage
runs at 900 uA into 700 ohm, and the converter at 600 uA with a 16 um mirror into a 4/16 um held
inverter on 2 kohm. An NMOS inverter on the tail (Xmkc into 700 ohm) drives a 10/2.2 um gate
capacitor on ref with the opposite charge, which takes the kick from 7 mV to about zero at tt. Its
node must be fast, because the same cancellation through a 5 kohm node and a MIM capacitor still
left 2.8 mV. The reference capacitor Xcref is cut to 0.1 pF, so ref carries about 0.35 pF with
Xckc, against 0.3 pF before, while the taps charge after power-down. Two power-down leaks were met on the way, both at fast_hot with pdb_int low. A
floating tail turned Xmkc on (689 uA), so the tail is now pulled low in power-down. Parking o2 low
instead of high drew 678 uA from the parked d2 through the converter pair, so o2 is parked high as
before and the bias flag still gates the decision in a NAND stack. In power-down at fast_hot the
comparator draws 5.6 uA besides its 50 uA reference, against 4.2 uA before.

Every attempt is listed below with its power from vdd at tt (comp_dc, reference included), its
delay at tt on the comp_delay cell deck with the schematic, and what decided it. The rising
threshold shifts the delay by about 17 ps per mV, so delays with a large offset are not comparable.

| Change | Power (mW) | Delay, tt (ns) | Result |
|---|---|---|---|
| Previous design: folded pair, 1 kohm loads, second stage, held inverter on 5 kohm, NOR output | 2.2 | 0.60 | 0.71 ns extracted, threshold -1.0 mV |
| 192/0.13 um pair, same area | 2.2 | 0.60 | ref still kicked 9 mV, 100/0.25 um kept |
| Converter mirror into a plain inverter and a NAND gate, no held inverter | not run | 0.70 | o2 swings from the rail, slower |
| Stage currents doubled, 0.5 um sinks | 3.0 | 0.42 | threshold -5.0 mV, converter pair in triode |
| Reference capacitor 0.9 pF instead of 0.3 pF | 2.9 | 0.05 faster | slows the taps after power-down, rejected |
| 150 fF from fold_det to ref | 2.9 | 0.045 faster | loads the fold node, rejected |
| Cross-coupled NMOS loads on the first and second stages | 3.1 to 3.3 | 0.45 to 0.51 | no gain at the threshold |
| Kick inverter on the tail into a MIM on ref, 5 kohm | 3.0 | 0.08 faster | kick left at 2.8 mV |
| Pair at 800 uA, 1 mA sinks, 500 ohm loads, stages at 900 and 600 uA | 4.4 | 0.39 | threshold -1.7 mV |
| 24 fF from a2 to ref | 4.4 | 0.32 | feeds each decision back onto ref, not pursued |
| Second stage removed | 3.4 | 0.35 to 0.38 | threshold -2.2 to -3.7 mV, no net gain |
| Kick inverter at 700 ohm with a gate capacitor, first layout | 4.8 | 0.36 | 0.50 ns extracted, threshold -1.3 mV |
| Held inverter 4/16 um on 2 kohm, gate stage doubled (now in cells/comp.spice) | 4.9 | 0.34 | 0.44 ns extracted, threshold -1.5 mV |
| Same, gate and output row moved under the held inverter's PMOS | 4.9 | 0.34 | 0.42 ns extracted, threshold -1.5 mV |

The drawn comparator is DRC and LVS clean, with 972 fF of wiring over 13,997 um2, and the planted
gate swap of its input pair still fails LVS. The delays and rising thresholds at the four corners
of signoff/comp.toml are below, from the comp_delay cell deck and the comp_dc block deck, on the
schematic and on the netlist that `signoff run signoff/comp.toml` extracted.

| Corner | Schematic (ns) | Extracted (ns) | Extracted before (ns) | Threshold, schematic / extracted (mV) | Current (mA) |
|---|---|---|---|---|---|
| tt | 0.34 | 0.42 | 0.71 | -1.5 / -1.5 | 4.06 |
| slow_cold | 0.46 | 0.56 | 0.91 | -1.6 / -1.4 | 3.62 |
| slow_hot | 0.44 | 0.56 | 0.81 | -4.6 / -4.6 | 3.57 |
| fast_hot | 0.34 | 0.40 | 0.68 | +0.3 / 0.0 | 4.49 |

The delay row of signoff/comp.toml (0.3 ns) is still missed at every corner, and most clearly at
the slow corners. On the previous extraction at tt, deleting the wiring of cmpb, t1 or o2 still saved
47, 40 and 36 ps each, and moving the gate and output row under the held inverter's PMOS took
t1 from 28 to 22 fF and cmpb from 31 to 28 fF for 25 ps. A larger held inverter moved the threshold positive and was slower, so the
next step is the layout of those three nets rather than more current. On the loop_twotone block
deck at tt, with the detector's schematic, the comparator now switches 0.40 to 0.41 ns after the
envelope crosses 0 dBm and 0.47 to 0.48 ns after it falls through -1 dBm, against 0.55 to 0.63 ns
and 0.63 to 0.66 ns with the previous comparator on the same deck.
The whole-circuit two-tone bench at tt (`signoff sim signoff/kalvar.toml twotone --corner tt
--samples 0`, which simulates the comparator's schematic) now gives a loop lag of 0.81 ns and an
IMD3 improvement of 8.51 dB with no follow error, so the loop_lag row (0.6 ns) is still missed.

**Loop readiness lost margin with the rebuilt comparator.** The whole-circuit ready bench
(`signoff sim signoff/kalvar.toml ready`, schematic comparator) gives 38.8 ns at tt against 24.5 ns
with the previous comparator in the same checkout, and 49.96 ns at slow_hot against 40.0 ns in the
README's CI run, so the loop_ready row (50 ns) is met with almost no margin. The saved waveforms at
tt show v_det and rep_e within 2 mV of their final values 20 ns after release, while v_trip is still
62 mV low at 20 ns and 26 mV low at 25 ns and then settles with a time constant near 7 ns. The
likeliest cause, not yet probed in the whole circuit, is the kick inverter's node, which must fall
from vdd to about 0.9 V as the tail comes up after power-down, a step that Xckc carries onto ref
and the trip tap. Switching Xmkc off with a foot switch instead of holding the tail low changed
nothing (38.3 ns), and a PMOS diode load on that node left it too low for the gate capacitor.
Without the kick inverter and with Xcref back at 0.3 pF the bench gives 31.5 ns at tt, but the
comparator is then 0.47 ns at tt on its schematic, and the other 7 ns against the previous
comparator are not explained yet. This is still open. slow_cold and
fast_hot were not run.

**Bias flag on a slow supply ramp, rebuilt comparator.** On the comp_powerup block deck at
slow_cold, cmp is high while vdd rises from 0.874 to 0.900 V (0.90 V peak), and 0.86 V peak at
slow_hot. A probe at slow_cold shows the reference current there from vdd near 0.82 V and the
converter's mirror diode d2 near 0.15 V at 0.84 to 0.89 V of vdd, so the converter pair is in
triode and o2 falls although v_det is 100 mV below the tap. Trimming Xmsb by 6 to 12% did not
change it. This is still open. At tt and fast_hot cmp stays below 0.26 V while unbiased and low
once biased.

**Detector output low after extraction.** The first detector layout gave 54.1 mV of det_0dbm
against 101.6 mV on the schematic. Extraction put 63 fF of wiring on sense_b, where the 50 fF
coupling capacitor sets the RF swing at the follower bases. In the schematic, 22 fF added to
sense_b alone gave 77.5 mV, while 88 fF on v_det and rep_e gave 102.3 mV, so only the base node
matters. The eight sense followers now sit together in the middle of the row with four replica
followers on each side (common centroid), and their coupling, divider, pull-down and feed parts
sit beside them. sense_b is joined on a Metal5 bus in the row instead of a channel track. It now
carries 12.5 fF and the row gives 90.4 mV at tt. About 5 fF of this is in the npn cells' own
base metal and the bottom plate of Xccouple, as a separate extraction of each shows.

The coupling is now set on the extraction. Xcdiv is gone, so the drawn wiring on sense_b takes its
place, and Xccouple is 5.44 um square (46 fF). With the divider's pad gone sense_b carries 10.7 fF,
and rep_b 18.1 fF, so Xcrepb is 5 um square to keep the two base loads equal in the drawn block.
The det configuration gives these det_0dbm figures on the extracted netlist, against the
schematic of the same cell (law bench, cell deck):

| Corner | Extracted (mV) | Schematic (mV) |
|---|---|---|
| tt | 101.5 | 114.7 |
| slow_cold | 105.6 | 116.9 |
| slow_hot | 95.4 | 105.6 |
| fast_hot | 96.5 | 112.0 |

The schematic can't carry the wiring. A cparasitic on sense_b in cells/det.spice fails the det LVS
("the schematic holds ideal elements, which can't be drawn"), so the schematic reads 10 to 16 mV
high, about 0.8 dB of trip, and a whole circuit on the detector's schematic trips that much low.
With the extracted detector in the whole circuit, the trip bench gives +0.15 dBm at tt and
+0.69 dBm at slow_cold (release -1.46 and -1.41 dBm), against +0.95 and +1.53 dBm before.

**DRC on the narrow detector NMOS.** The generator's Metal2 pads on the gate and drain contacts
of a 0.5 um finger break the Metal2 space and area rules (M2.b, M2.d). These nine devices are drawn
without drain and source vias or a guard ring, and their drain and source leave sideways on
Metal1 to a Via1 of their own. Without rings, the first of them lay more than 20 um from a
substrate tie (LU.b), so guarded devices are now placed among them.

**Threshold late after power-down on the extracted core.** With the drawn detector and comparator,
the ready bench gives the threshold v_trip - v_det within 0.2 dB of final 57.5 ns after the pd edge
at slow_hot and 53.4 ns at slow_cold, against 50 ns (40 ns at slow_hot on the schematic core). A probe
of the schematic run at slow_hot shows iref_det settled about 8 ns after the edge, vb_ref still near 0 V
at 8 ns and rising only from about 12 ns, rep_e reaching its level near 23 ns, and the ladder drop
v_trip - rep_e then settling with a time constant near 7 ns. The extraction adds wiring on the taps
and the ladder top, which stretches that tail. The same run set showed the extracted detector at
90.4 mV for 0 dBm against 101.6 mV on its schematic, which moved the trip to +0.95 dBm at tt and
+1.53 dBm at slow_cold, and the loop lag at 1.51 ns, which dropped the IMD3 improvement at tt to
5.75 dB. Until the coupling and the VGA step are retuned on the extracted netlists, the whole
circuit simulates the schematics of det and comp, and the drawn blocks are judged in their own
configurations.

A probe of the extracted run at slow_hot showed where the time went. The ladder current arrives
1 to 2 ns after the edge, but vb_ref only starts once iref_det and ref_p have settled, near 10 ns, and
reaches its level near 22 ns, because the drawn vb_ref carries 149 fF of wiring besides Xcref.
rep_e then rises 170 mV in about 5 ns. The taps, held by Xctrip, Xcrel and the comparator's
reference, lag it through about 5 kohm, so the ladder drop fell to 24 mV and recovered with a time
constant of 8 to 9 ns. Two changes fix it. An inverter of pd_int now drives the bottom plate of
Xcref (0.3 pF), so the pd edge steps vb_ref to about 0.6 V before any bias current flows, and the
reference diodes clamp any excess. Xctrip and Xcrel now return to rep_e instead of vss, so the taps
ride up with the replica and only the ladder drop itself has to settle. The kick alone gave
50.1 ns at slow_hot on the extraction, and a larger kick capacitor was slower, because the mirror
then takes longer to finish the charge. Neither change moves rep_e or the ladder at rest (threshold
and replica offset unchanged to 0.01 mV on the ready bench).

| Corner | Extracted before (ns) | Extracted now (ns) | Schematic before (ns) | Schematic now (ns) |
|---|---|---|---|---|
| tt | not run | 27.5 | 24.5 | 35.0 |
| slow_cold | 52.2 | 41.5 | 30.6 | 45.4 |
| slow_hot | 55.1 | 24.1 | 34.8 | 38.6 |
| fast_hot | not run | 22.8 | 25.1 | 28.4 |

These are ready_ns from the whole-circuit ready bench (extracted VGA, schematic comparator). What
now limits slow_cold, and the schematic, is an early step of the whole tap cluster. The comparator's
reference sits at 0.60 V through power-down, and when its tap switch closes at the pd edge it shares
that charge into v_trip, which now carries rep_e with it (0.35 V and 0.27 V 0.5 ns after the edge at
slow_cold on the schematic). The replica sink, which only turns on with iref_det near 8 ns, must then
pull the whole cluster down, and the bias cell's ladder current overshoots by about 4% while iref_lad
swings. A reference parked near its tap in power-down would remove the step.

On the detector's schematic the same changes make the loop slower at every corner, although
still within 50 ns. At slow_cold the kick alone gives 40.8 ns and the tap capacitors on rep_e alone
45.0 ns, against 30.6 ns with neither. A probe there shows rep_e stepping up 60 mV about 23 ns after
the edge, near the moment the comparator's bias flag clears, and the ladder drop then 12% high and
recovering with a time constant near 8 ns. With the tap capacitors on rep_e, the comparator's
kicks on its reference reach rep_e and the ladder top, and the bias cell's ladder current follows
iref_lad. The extraction, whose wiring loads the taps and rep_e, is less affected. Half of each tap
capacitor on rep_e and half on vss gave 31.2 ns at slow_cold and 44.9 ns at slow_hot on the
extraction, so the whole capacitor stays on rep_e.

**Select wiring kicked the forced detector.** On the first detector layout the tapsteps bench
read a trip at tap 6 and a release at tap 5 at tt (see Sequencer), while the detector's
schematic gives 8 and 5 (loop_testmode), so the cause was in the drawing. Magic's netlist of
that layout carried 212 fF between the select and control nets (sel0 to sel3 and their inverted
copies, en0, en0b, force_en, force_b, pd_b, pd_int) and the detector, replica, ladder and mux
nets, with 43 pairs above 0.5 fF. The channel router had packed every net of a channel
together, so select tracks ran on the next track to analog ones for tens of micrometres, and
their risers shared gaps with tap and mux risers in the ladder array.

Each channel now holds its analog tracks next to the row, then a vss track along the whole
channel, then the select and control tracks. Their risers cross each row in a gap of their own
after the logic devices, no analog riser shares a gap with one of them, and no analog riser
runs beside the plates of Xcref, which pd_b drives. The block area fell from 39484 to
38996 um2. No longer-channel select inverters were needed.

| Pair | First layout (fF) | Now (fF) |
|---|---|---|
| force_b, iref_det | 23.6 | 0.15 |
| sel3b, sink_gate | 15.9 | 0.08 |
| sel3b, sense_feed | 12.3 | 0.01 |
| en0b, v_det | 9.5 | 0.00 |
| sel1b, vb_ref | 8.4 | 0.00 |
| sel2b, rep_pull | 8.3 | 0.00 |
| sel1b, rep_feed | 7.5 | 0.00 |
| sel3b, rep_e | 5.2 | 0.00 |
| sel0, rep_e | 3.4 | 0.00 |
| pd_b, vb_ref | 5.1 | 1.43 |
| all such pairs | 211.8 | 7.6 |

These are from Magic's netlist (build/extracted/det.spice). The only pair left above 0.2 fF
is pd_b to vb_ref, and it is the fringe between the plates of Xcref, which joins those two
nets with 0.3 pF on purpose (Xctrip and Xcrel, the same size, show 2.6 and 2.3 fF the same
way). The reduced netlist of `make pex` keeps no other coupling between these nets. The det
configuration passes DRC and LVS and gives det_0dbm of 101.7 mV at tt (101.4 mV before),
105.7 mV at slow_cold, 95.4 mV at slow_hot and 96.6 mV at fast_hot.

The tapsteps bench on the new layout (extracted detector and comparator of `make pex`, bias
schematic) gives these figures. Overshoot and undershoot are how far v_det - rep_e goes beyond
both the old and the new tap at a step. The first step, from the resting detector, is left
out. The movement of v_trip - rep_e is taken at steps where cmp holds.

| Corner | Trip tap | Release tap | Overshoot (mV) | Undershoot (mV) | v_trip movement (mV) |
|---|---|---|---|---|---|
| tt | 8 | 5 | 1.3 | 1.8 | 4.0 |
| slow_cold | 7 | 4 | 1.9 | 1.8 | 3.2 |
| fast_hot | 8 | 5 | 1.5 | 1.9 | 4.7 |

Before the change, the same bench at tt showed v_det - rep_e at 117.8 mV at the step from tap 5
to 6 and v_trip - rep_e moving by up to 25 mV. At the steps where cmp switches, v_trip - rep_e
also carries the comparator's own kick, up to 5.1 mV. The trip at tap 7 at slow_cold comes from
the comparator, not from a step. A probe deck with tap 7 held from the force_en edge (same
netlists, slow_cold) raised cmp with v_det - rep_e rising through 101.3 mV and v_trip - rep_e
at 107.0 mV, so there the rising threshold lies below tap 7 (104.4 mV).

With the new layout the whole-circuit trip bench at tt gives a trip at -0.08 dBm and a release
at -1.14 dBm (hysteresis 1.06 dB).

**Comparator chattered on a slow release in the whole circuit.** The slow-ramp deck
(benches/slowramp.sp) drives v_det through the sense follower's own output impedance (576 ohm
at tt, 677 at slow_cold, 695 at slow_hot and 496 at fast_hot, from an AC run at the operating
point) at 0.5 mV/ns up through the trip tap and back through the release tap. On the
comparator of commit 80e43e4 cmp made 4 edges at tt and slow_cold and 6 at slow_hot and
fast_hot instead of 2, always at the release. The comp_dc block deck's 1 mV/ns triangle gave
4 edges at tt, slow_cold and slow_hot and 2 at fast_hot. A probe of the whole circuit at
slow_hot showed cmpb rising slowly near the threshold and stalling at 0.64 V while cmp fell to
0.22 V. As cmp fell, the release switch Xmsrel opened and pushed ref 5.2 mV down (v_rel
4.6 mV, v_trip 3.6 mV and rep_e 2.3 mV with it) within 0.4 ns. The trip switch Xmstrip, whose
gate was cmpb, had not closed, because its source sits near 0.3 V and cmpb never reached about
0.75 V. The comparator then saw v_det above ref again and cmp rose.

Driving only the trip switch from an inverter of cmp was not enough. The release switch still
opened first, with cmp, and kicked ref 4 mV down before the inverter's output rose, so comp_dc
still chattered at slow_hot. Both switches now hang off one inverter chain from cmp (sel_trip,
then sel_rel), so on a falling cmp the trip switch closes before the release switch opens,
and the release switch's channel charge lands on ref with the trip tap already on it. The
two switches are equal, so the charge that one releases the other takes back. cmpb and cmp
lose the switch gates, which makes the comparator slightly faster. In power-down cmp is held
low, so the trip switch is closed and ref rests on v_trip (both 6.1 mV on the ready bench at
slow_hot), which needed no change. The tap capacitors stay on rep_e.

| Figure | Before (80e43e4) | After | Run |
|---|---|---|---|
| slowramp cmp edges, tt / slow_cold / slow_hot / fast_hot | 4 / 4 / 6 / 6 | 2 / 2 / 2 / 2 | slowramp deck through signoff sim |
| comp_dc cmp edges, same corners | 4 / 4 / 4 / 2 | 2 / 2 / 2 / 2 | make blocks deck, schematic |
| comp_dc falling threshold at slow_hot (mV) | -7.7 | -7.0 | same |
| comp delay, Magic netlist (ns) | 0.418 / 0.562 / 0.555 / 0.397 | 0.412 / 0.555 / 0.546 / 0.394 | signoff run signoff/comp.toml |
| comp delay, schematic (ns) | 0.337 / 0.455 / 0.444 / 0.340 | 0.321 / 0.435 / 0.421 / 0.331 | signoff sim signoff/comp.toml delay --schematic |
| ready_ns at slow_hot | 48.54 | 48.64 | signoff sim signoff/kalvar.toml ready |

The figures after the change are from commit 9531e48 (the first fix alone, e3f9c88, gave
the same edges). Those before are from the same decks on 80e43e4, the slow-ramp deck in its
first form (12 mV past each tap), and the delays before from `signoff sim signoff/comp.toml
delay` on a copy of 80e43e4, which simulates the same Magic netlist. On the first fix the
trip bench at slow_cold stopped at 28 ns, the ramp's peak, with a time step too small in the
output stage's top HBT (xdut.xpa.xq_top1), while tt, slow_hot and fast_hot ran. The same
deck ran through at 9531e48. This was not probed further.

On the model bench's static run at slow_hot, where the chatter was first seen, cmp now falls
once at 95.28 ns, against three edges at 94.48, 95.36 and 96.09 ns with the comparator of
80e43e4 in the same netlist (`KALVAR_MODEL_JOBS=1 signoff sim signoff/kalvar.toml model
--corner slow_hot --samples 0`, and its static deck rerun with the older comparator). That run
now logs a singular matrix at node q.xblocks.xvga.x25.qnpn13g2#baseBP during the dynamic gmin
stepping of the transient's operating point, which the model's deck runner counts as a failed
run, so the bench stops at slow_hot. The older comparator gives no such warning. This was not
probed, and the model's rows are set at tt, where the bench runs (9.63 dB).

The slow-ramp deck also gives 2 edges at the four crossed corners of benches/crossed.toml. The
rows that the comparator reaches were run on the whole circuit at 9531e48:

| Bench (signoff sim ... --samples 0) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| trip, trip / release (dBm) | 0.003 / -1.144 | 0.473 / -1.149 | -0.191 / -1.644 | -0.257 / -1.351 |
| trip, hysteresis (dB) | 1.148 | 1.622 | 1.454 | 1.095 |
| testmode, trip tap / release tap / errors | 8 / 5 / 0 | 8 / 4 / 0 | 7 / 4 / 0 | 8 / 5 / 0 |
| ready, ready_ns | 38.73 | 37.42 | 48.64 | 35.64 |
| burst, errors | 0 | 0 | 0 | 0 |
| twotone, loop lag (ns) / IMD3 improvement (dB) | 0.697 / 9.59 | | | |
| model, IMD3 improvement / best (dB) | 9.63 / 10.3 | | | |

**cmp high on a slow supply ramp, whole circuit.** A probe of the startup deck's 1 ms ramp at
slow_cold (cmp, iref_cmp and the bias flag saved) showed iref_cmp there from about 0.39 V of
vdd, so the bias flag cleared at once, and cmp and bias_hi high while vdd passed 0.70 to
0.79 V. The flag only asked for a bias current, and the gain stages need more supply than the
bias cell does. The comp_powerup block deck now starts the bias near 0.3 V of vdd (0.28 to
0.34 V over the corners), and on the comparator of 80e43e4 cmp then reached 0.90, 0.86 and
0.74 V at slow_cold, slow_hot and fast_hot. The flag now also waits for vdd_ok. A PMOS diode
and a 26 kohm resistor carry 25 uA from the comparator's mirror, and a copy of the diode's
current must beat half of that, so vdd_ok rises once vdd exceeds the diode's Vsg plus about
0.32 V. The stages' need tracks the PMOS threshold in the same way: 0.90 V at slow_cold and
0.75 V at fast_hot against 0.55 and 0.41 V of PMOS threshold. The resistor length was chosen
on comp_powerup.

| Sense chain | vdd when enabled, slow_cold / slow_hot / tt / fast_hot (V) | Result |
|---|---|---|
| PMOS diode into an NMOS gate (Vtp plus Vtn) | 0.995 / 0.858 / 0.838 / 0.621 | cmp high at fast_hot from 0.62 to 0.75 V |
| Diode and 15 kohm (30 um) | 0.847 / not run / not run / 0.730 | cmp high at slow_cold from 0.87 to 0.90 V |
| Diode and 23 kohm (45 um) | 0.926 / not run / not run / 0.808 | clean, 26 mV above the need at slow_cold |
| Diode and 26 kohm (50 um), kept | 0.952 / 0.967 / 0.908 / 0.833 | clean at every corner |
| Diode and 28 kohm (55 um) | 0.977 / 0.995 / 0.934 / 0.858 | clean, 85 mV below vdd at slow_hot |
| Diode and 33 kohm (65 um) | 1.029 / 1.051 / 0.985 / 0.909 | too close to the 1.08 V supply |

The kept chain enables at 0.85, 0.83, 0.90 and 0.89 V at fast_cold, fast_hot_low, slow_cold_bcs
and fast_hot_wcs. With it comp_powerup gives cmp at most 0.20 V at slow_cold, 0.12 V at slow_hot
and tt and 0.05 V at fast_hot once biased, the probe of the 1 ms ramp at slow_cold keeps cmp
below 0.11 V with the flag clearing near 0.8 V, and the comparator draws 29 uA more (comp_dc,
4.09 mA at tt). The bias flag clears 19.8 ns after the pd edge on the ready bench at slow_hot,
against 18.5 ns on 80e43e4, still ahead of the threshold (48.6 ns). The first drawing of the
five devices and the resistor (two 25 um halves) raised t1's wiring from 22.2 to 24.4 fF and
its coupling to ref from 0.54 to 1.46 fF, because the greedy placement of the Metal5 risers
moved t1's next to ref's, and the delay row rose by up to 6 ps. Risers now keep 2.4 um from
ref's riser, which gives 23.5 fF on t1, 0.98 fF to ref and the delays in the table above.
The block grew from 13,997 to 16,370 um2.

**Start-up at fast_hot_wcs, and a stall after the pd release at fast_hot.** With the supply
check in the bias flag, the startup deck runs through at the crossed corner fast_hot_wcs with
its 100 ns largest step on the 1 ms ramp (`signoff sim benches/crossed.toml startup --corner
fast_hot_wcs --samples 0` at 9531e48): 0.69 ns after the fast ramp, 0 ns after the slow ramp
and 16.1 ns after the pd release. A probe of that slow ramp alone kept cmp below 3 mV and
bias_hi below 21 mV, with the flag clearing near 0.89 V of vdd. At the locked corners the same
deck gave 1.76, 10.43 and 10.61 ns at tt, slow_cold and slow_hot, but at fast_hot it stopped
2.3 ns after the pd release of its second case, with a time step too small in the extracted
VGA's HBT xdut.xvga.x8 as the stage turned on. The deck ran through there on a copy of
80e43e4 (0.13 ns). A probe of that case up to the stall on both netlists showed iref_vga,
vga_bias, iref_cmp, cmp and bias_hi within about 2 mV of each other, so it is most likely the
VGA's turn-on stall recorded under Whole circuit, met here on a different step sequence. A 0.25 ns largest step on the pd-release case alone runs the deck at
every corner: 1.76 / 10.43 / 10.61 / 0.13 ns (slow ramp 0 ns, pd release 18.3 / 23.8 / 22.5 /
15.1 ns) at tt, slow_cold, slow_hot and fast_hot, and 0.69 ns at fast_hot_wcs, each run taking
141 to 165 s against 116 to 262 s for the deck as it is, with the machine shared. That deck
change is not in this commit.

## Bias

**Cascode bias in triode.** The cascode gate of the reference mirror sat at 0.09 V with the first
bias device size, so the cascode ran in triode. The bias device was resized.

**Slow wake with overshoot.** The cascode gate floated high in power-down and held the cascode off
at release (10 ns wake, 3x overshoot). The gate is now grounded in power-down, its bias supply is
switched off, the cascode is shorter and the core runs at 300 uA, for a 5.2 to 5.7 ns wake.

**Ladder gate above vdd at release.** The ladder mirror gate rose to 1.48 V when its power-down
pull-up let go, which broke the supply-domain rule. The pull-up was removed and a small start-up
kick added.

**Trip spread from the ladder current.** The ready bench at tt over its 16 fixed-seed samples spread
the threshold v_trip - v_det from 61.3 to 127 mV (sigma 21.8 mV, 1.39 dB at 15.7 mV/dB), and a
DC run of the bias and detector cells alone under the kit's mismatch models spread v_trip - rep_e
by 31.8 mV of sigma over 16 seeds. The ladder current was about 37 uA less 17 uA, and both
currents passed through single npn13G2 mirrors with 10% area sigma each. The ladder current now
comes from a loop that holds the Vbe of eight separate npn13G2 across an rppd resistor, copied by a
40 um2 PMOS pair, plus a 2.8 uA PTAT copy of the core on a 40 um2 PMOS. Nothing in the path
subtracts. The same DC run gives 0.76 mV of sigma, and the ready bench at tt gives 100.8 to
106.7 mV (sigma 1.33 mV, about 0.09 dB) with the ladder still near -0.1 mV/K (-0.094 mV/K on the
bias_temp block bench). The trip bench at tt gave +0.16 dBm, and 9 of its 16 mismatch samples
gave -0.12 to +0.28 dBm (sigma 0.16 dB), both on the first cut of the loop.

**Vbe/R loop unstable.** The first cut of the ladder's Vbe/R loop had 31 dB of loop gain and
crossed unity near 300 MHz with -72 degrees of phase margin on the loop bench (benches/bias_loop.sp
run as a block deck at tt), because its three nodes (the Vbe node, the NMOS mirror and the PMOS
diode) all sat between 10 and 60 MHz. Emitter degeneration of the eight sense transistors, a PMOS
diode six times the size of the copies, and a 0.15 pF dominant capacitor with a 3 kohm zero
resistor give 52 to 75 degrees at tt and the four locked corners, and 57 to 71 at the three
crossed corners that the bench was run at, with the core loop at 86 to 87 everywhere.

**Ladder wake slew-limited.** With a dominant capacitor on the Vbe node, that node slewed at about
1.5 to 2 times its final current, so the ladder output took 27 ns at tt and 25 ns at slow_cold to
enter its 5% band after pd_int fell (bias_wake block bench). A kick pulls the PMOS diode down
until the Vbe node passes about 0.65 V, and the loop runs at twice its first bias current, which
brings the ladder in at about 10 ns. Its overshoot (up to four times the final current for 2 to
3 ns) charges the detector's taps sooner.

**Output compliance measured over a range no load presents.** The first compliance deck held every
output's drain at 0.7 V and then at vdd - 0.15 V with vdd at 1.08 V, and the VGA, PA, detector and
comparator outputs each lost about 9.6% (the ladder output 5.3%), because the output PMOS enter
triode near the top. That range is far wider than any load presents at a corner. In the whole circuit the outputs
sit at the following drain levels (transient operating point, schematic cells):

| Output | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| iref_vga | 0.840 V | 0.877 V | 0.804 V | 0.793 V |
| iref_pa | 0.858 V | 0.888 V | 0.827 V | 0.821 V |
| iref_det | 0.354 V | 0.400 V | 0.379 V | 0.311 V |
| iref_cmp | 0.433 V | 0.464 V | 0.475 V | 0.413 V |
| iref_lad | 0.695 V | 0.673 V | 0.682 V | 0.716 V |

The limit is now that each output changes by at most 2% while its drain moves 25 mV either side of
where its own load holds it at that corner. The span is three times the 3-sigma Vbe spread of a
single reference emitter and covers the VGA's bias step. 2% is 0.17 dB of VGA gain, and on the
ladder 2 mV (0.13 dB) of trip. The bias_comply block bench now finds each load's level with the real
cells (the RF chain, det and comp) and then holds a second bias cell's drains there. Its worst
output at each corner is the PA (tt 0.62%, slow_cold 1.62%, slow_hot 1.05%, fast_hot 0.35%), and
the ladder output stays within 0.15 to 0.33%.

A cascode on every output, biased from the core's cascode gate at the density of Xmc, was tried
and dropped. At slow_cold the PA reference sits 190 mV below vdd, which is too little for a mirror
and a cascode that both saturate. With the mirror drains at the level of Xmp2 (187 mV below vdd)
the cascodes ran in triode and the PA output changed by 2.2% over the window. With Xmp2 moved to
118 mV and then 65 mV below vdd, the cascodes still let the mirror drains drift by 6 to 25 mV as
the output rose from 0.7 to 0.93 V, which at that depth of triode changed the current by 7 to 9%,
and the core's two halves no longer ran at the same drain level (detector output 61 to 63 uA
instead of 40 uA at slow_cold).

**Ladder wake past 10 ns at slow_hot.** The ladder output took 10.6 ns to enter its 5% band at
slow_hot (bias_wake block bench), against 10 ns for the cell's start. A probe of the same run
showed two causes. The start kick slewed the mirror gate down from vdd for about 6.5 ns and the
core then crept over its last 8% for 5 ns more (VGA output 93% at 7 ns and 100% at 14 ns after the
release), which the Vbe/R loop follows through its bias device. The Vbe/R kick released about 2 ns
after the Vbe node crossed its threshold, so the node overshot by 30 mV and the ladder dipped to
79% before it settled. The start kick is now 3 um wide instead of 2 um, and the sense device and
pull-up of the Vbe/R kick are twice as wide, which keeps its threshold and sharpens its release.

| bias_wake, ns (VGA overshoot) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| ladder, before | 8.39 | 9.87 | 10.62 | 8.96 |
| ladder, now | 7.16 | 9.34 | 9.71 | 8.96 |
| VGA, before | 5.81 (35%) | 8.57 (47%) | 9.66 (0%) | 3.26 (9%) |
| VGA, now | 6.57 (55%) | 7.97 (69%) | 5.40 (6%) | 4.93 (24%) |

A wider Vbe/R kick (4 um, 10.8 ns at slow_hot), a wider sense device alone (12.1 and 14.2 ns, it let
go too early) and a 4 um start kick (91% VGA overshoot at tt) were worse. The step responses of
the bias_loop block deck at tt moved by less than 0.02 ns. The cell's inner nodes still rise briefly
above vdd at the release edge (max_node_above_vdd of bias_wake), now by 8.2 to 10.8 mV against 6.6
to 10.4 mV before.

On the whole circuit the wake and loop_ready rows moved as follows against the last CI run, the
trip at tt stayed at +0.034 dBm, and the bias_loop bench gives 64.9 degrees for the ladder loop and
86.7 for the core at tt, and 70.1 and 87.2 at slow_hot.

| Whole circuit, ns | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| wake, before | 9.74 | 15.0 | 13.2 | 6.92 |
| wake, now | 8.71 | 13.49 | 11.85 | 6.10 |
| loop_ready, before | 24.5 | 30.6 | 40.0 | 25.1 |
| loop_ready, now | 24.1 | 28.1 | 38.8 | 24.4 |

**Ladder current suspected of following the burst.** A probe of the burst bench at slow_cold (whole
circuit with the extracted VGA and the schematics of det and comp, bias cell as before the wake
change above) read the current into the detector's ladder through a zero-volt source. Averaged over
each envelope period it was 19.60 uA before the burst, 19.57, 19.61 and 19.60 uA in the three
periods and 19.65 uA after, while iref_det stayed within 39.88 to 39.89 uA and the mirror gate and
the Vbe/R gate moved by at most 0.6 mV and 0.13 mV. Over the same periods v_trip - rep_e averaged
107.3 mV before, 112.6, 108.5 and 107.2 mV during and 100.4 mV after, rising by about 11 mV within
each period while v_det was high. The same run with the ladder fed from an ideal 19.6 uA source
gave 107.4, 112.6, 108.5, 107.2 and 100.4 mV, so the bias cell is not the path. In the real run the
ladder current dipped by up to 1.3% while the taps rose, which follows the taps rather than moving
them, and its period average did not change. The movement comes from the detector and comparator
side of the taps and is left open there.

## Whole circuit

**Detector forced through too much resistance.** The sparam bench first held v_det above the
trip tap through 2 kohm, and the comparator never tripped. The sense follower's 50 uA discharge
sink dropped 100 mV across the resistor, which put v_det 50 mV below the tap. The bench now holds
v_det through 100 ohm, as stiff as the test multiplexer path with the sink gated off.

**Start-up run stalled on a 1 ms supply ramp.** ngspice stopped 0.7 ms into the ramp (vdd 0.83 V)
with a time step too small in the VGA's bottom HBT, with trapezoidal and Gear integration alike
and at the same supply level for a 0.95 ms ramp. The first comparator sat with cmp high on the low
supply and released there, so the VGA's switched reference emitter reconnected while the VGA was
saturated. With the comparator's bias flag holding cmp low until it is biased, the ramp runs
through with adapt_en rising with vdd. The deck keeps Gear integration, reltol 1e-4 and a 20 ns
largest step on the slow ramp.

**Planted fault crashed the power bench.** With the power-down buffers swapped, the macro powers
up when pd rises at 300 ns, and at fast_hot ngspice stopped there with a time step too small in
the VGA's cascode device, so the fault was not caught (a crash is no catch). The power deck now
uses Gear integration with reltol 1e-4, and the faulty copy reports 35 mA of power-down current
at fast_hot.


**Start-up run stalled with the extracted VGA.** The first CI run with the drawn VGA in the whole
circuit stopped the 100 ns ramp of the startup bench at slow_hot and fast_hot, about 105 ns in, with
a time step too small in one of the extracted VGA's bottom devices (xdut.xvga.x9) as the stage
turned on. More Newton iterations alone, or tighter absolute tolerances, still stalled at the same
instant. A 0.5 ns largest step with 200 iterations a point runs through at slow_hot, fast_hot and
slow_cold.

**Extracted detector and comparator doubled the CPU time.** Magic's netlist gives every MOS finger
its own instance, so the comparator's 44 devices became 160 and the detector's 65 became 100, and
the detector carries 1452 wiring capacitors among 114 nets. The trip bench at tt, run one core
each with the machine shared, took 258 s of CPU with both blocks schematic, 583 s with both
extracted, and 368 s once `make pex` merged each device's fingers back into one multi-finger
instance and grounded the detector's couplings under 0.5 fF (1133 of them, 97 fF of its 1947 fF).
The reduced netlists gave a trip of 0.935 dBm and a release of -0.579 dBm against 0.948 and
-0.628 dBm on Magic's, and the detector's det_0dbm row moved by at most 0.3 mV at its four
corners. Merging the comparator's fingers alone makes its comp_delay deck faster (0.64 to 0.85 ns
over the four corners against 0.68 to 0.91 ns on Magic's netlist, first comparator layout), so
signoff/comp.toml keeps judging Magic's own netlist, and the whole-circuit loop lag is read as
that much optimistic.

**bias_hi glitch and slow shut-down at power-down.** The first CI run with the rebuilt comparator
(commit b86d2b9) failed the function row: the burst bench found bias_hi high for about a
nanosecond at the pd edge after the burst at tt, slow_cold and slow_hot, and 101 to 113 uA drawn
7 ns after power-down at the slow corners (limit 100 uA, 90 to 93 uA before). The comparator
parks o2 high as soon as pdb_int falls, which lifts t1 through its 2 kohm feedback resistor,
while its bias flag clears one inverter later, so cmp pulsed high. The glue now makes bias_hi a
NOR of bias_lo and pd_int, so the VGA stays at default bias in power-down whatever cmp does;
the two-tone bench at tt then gave a loop lag of 0.70 ns and an IMD3 improvement of 9.63 dB. A
probe of the burst bench at slow_hot (iref_cmp, the comparator's tail mirror, the bias cell's
mirror gate and its outputs) showed the tail mirror's 1.7 pF of gates rising through a 1 um
switch while Xmtail still fed the tail pull-down, and, once that switch was 4 um and the
comparator's sink pull-down 4 um as well, the bias cell's mirror gate still 0.22 V short of vdd
5 ns after the edge with iref_pa at 0.59 V; the current then read 105.5 uA. The bias cell's
mirror-gate pull-up is now 16 um (4 um), and the burst bench at slow_hot then draws 85.3 uA
(57.0 uA from vcc, 28.3 uA from vdd) 7 ns after power-down, with no error.

**P1dB ramp too short after the output stage's corner work.** With P1dB about 1 dB higher, the p1db
deck's ramp to +24 dB ended 0.03 dB before the 3 dB of overdrive at which its post reads the peak
Vce, so at tt the run printed op1db and then failed. The ramp now runs on to +26 dB at the same
0.5 dB/ns (36 ns in all), and the run at tt and fast_hot gave 8.15 and 8.02 dBm with every
overdrive figure (`signoff sim signoff/kalvar.toml p1db` at 8f28695).

**First CI run of the corner work failed on seqcosim and on the trim fault.** In the CI run of
8f28695 the seqcosim bench stopped because its forced-tap deck logged a singular matrix at the
node between the two rppd resistors of the detector's sense feed, which floats at DC while the
sense follower is forced off. ngspice recovered by gmin stepping, but the deck runner rightly
counts the warning as a failure. The deck now starts its operating points with gmin stepping
(noopiter), which gives the same taps (tap 15 at 177.47 mV before and after) with no warning.
The trim fault patch no longer applied because the VGA's share resistor had changed after the
patch was last written, so it was written again on the current netlist and layout script, and the
CI run of 7fad244 caught both of its entries.

## Sequencer

**Forced taps kick the comparator past the trip tap.** The tapsteps bench at tt (the
extracted detector and comparator of `make pex`, the bias cell's schematic, with the select
bits stepped together through 200 ohm every 120 ns, taps 3 to 10 and back) reads a trip at
tap 6 and a release at tap 5, so the sequencer would clear its pass bit on a healthy die. The
probe shows v_det - rep_e overshooting to 117.8 mV as the select code steps from 5 to 6,
against a trip tap of 102.7 mV. cmp trips, and it stays high through tap 6 because tap 6
(91.6 mV) lies above the release tap (88.1 mV). Every step in which one select bit falls as
another rises overshoots (peaks of 111 to 152 mV at taps 4, 6, 8 and 10), the steps of sel0
alone undershoot the new tap by about 30 mV, and the trip tap itself moves by up to 25 mV at
each step. The whole circuit in test mode at tt (extracted core, sequencer co-simulated) read
the same word, 1 1 0110 1 0101 1 0. The extraction showed why, where the schematic detector
(loop_testmode block deck, trip 8, release 5) did not: the select and control wiring of the
detector ran beside its analog nets (en0b to v_det 9.5 fF, sel1b to vb_ref 8.4 fF, sel2b to
rep_pull 8.3 fF, sel3b to rep_e 5.2 fF, 212 fF over 43 pairs). The detector's layout now keeps
that wiring beyond a vss track in every channel (Envelope loop, select wiring that kicked the
forced detector), and the tapsteps bench reads trip 8 and release 5 at tt with at most 1.8 mV
of overshoot or undershoot at a step. The seqcosim bench can't show such a fault, because the
model's test path switches its taps cleanly, so only a transistor-level test-mode run will.

**Test mode never left reset in its first whole-circuit run.** The first testmode run at tt
(extracted core) read scan_out low at every edge, and a probe showed force_en at 0 for the whole
4.3 us while tclk and test_en were right. The d_cosim instance listed its bits least significant
first, but d_cosim takes each bracket most significant bit first, so the sequencer's clock input
sat on a constant net. A small deck that drove each bracket position in turn showed the order.
cells/seq.spice now lists clk, enable, cmp and bias_hi most significant first, as
rtl/kalvar_seq_cosim.sv expects, and says so beside the instance.

**Rising threshold almost on tap 7.** The seqcosim bench at tt (same netlists) fits the rising
threshold at 99.25 mV over rep_e, only 0.41 mV above tap 7 (98.85 mV) of a 7.8 mV step, and
the falling threshold at 86.32 mV, 1.55 mV above tap 5. The model then trips at tap 7, because
its smoothed decision lowers its own threshold as it starts to move, and this runs away within
about 1 mV of v_rise. The transistor thresholds call for tap 8, so the bench accepts either tap
wherever a threshold lies within a tenth of a tap step of a tap voltage. The word read 1 1 0111
1 0101 1 1 and passes, with trip less release of 2 taps.

**Unknown outputs reported by Icarus.** The first seqsim run failed its reset test with 120
unknown samples, although every output printed as 0 or 1. Icarus 13 returns 1 for `$isunknown`
of a concatenation of known signals, so the testbench tests each output on its own.

## Sequencer flow

**Hold repair tripled the timing buffers.** The first constraints gave the test clock one
uncertainty of 0.2 ns for both setup and hold. The repair after clock tree synthesis then found
52 endpoints short of hold at the fast corner and inserted 87 hold buffers, so the routed
sequencer had 335 cells for its 54 flip-flops (flow/seqflow.py, slow and fast corners with the 5%
derate, hold slack 0.091 ns on a removal check). The tester's jitter cannot shorten a check
between two flops on the same edge, and the fast corner's short paths from the synchronisers and
counters take little more than a clock-to-output delay of about 0.13 ns. Hold now takes 0.05 ns
of uncertainty beside the derate. The same script then found 4 endpoints and inserted 4 buffers,
and gave 252 cells, a setup slack of 8.72 ns, a hold slack of 0.117 ns and no violation.

**Routing on the platform's own tracks took four times the CPU time.** With the platform's
make_tracks.tcl and fastroute.tcl in place of the project's (tracks at 0.48 by 0.42 um and a layer
adjustment of 0.3), global routing took 125 s of CPU and detailed routing 170 s, against 23 s and
52 s, and the flow took 3 min 57 s against 2 min 3 s on two threads. Slack, violations and cell
count stayed within 11 ps and 2 cells of the project's run, so the project's tracks were kept to
hold the flow's share of a CI run down.

## Model

**Test taps read before they settled.** The first fit of the taps stepped the select code every
5 ns in one transient with force_en high. At tt, v_det over rep_e was still moving by tens of
millivolts within each code (tap 0 read 57.5 mV 1 ns into its window and 83.3 mV at its end),
because the mux's series NMOS switches charge the 150 fF hold capacitor and the comparator's input
with a time constant of several nanoseconds. The taps are now read from one operating point a code
(benches/model/taps.sp), where v_det has no DC path but the selected tap.

**Detector decay is a slew, not a lag.** An exponential decay fitted the default-bias chain run at
tt with 7.1 mV rms (attack 43 ps, decay 1.97 ns). The probe of v_det over rep_e after the drop from
+9 dBm to -16 dBm showed a straight fall of about 130 mV/ns down to the law, which is the sink's
constant current discharging the hold capacitor. The model's decay is now a slew joined to the
attack lag by a tanh, and the same run fits with 3.5 mV rms (attack 0.10 ns, decay 132.5 mV/ns).

**Detector creeps after an attack.** What is left of that 3.5 mV sits after a step to +2.5 dBm,
where v_det still rises by about 3 mV over the next nanosecond, and on the ramp near 0 dBm, where
the fitted law reads 3 to 4 mV (about 0.3 dB) below the run. The slow part is most likely the
sense base's bias, which settles through its 10 kohm feed. The model has no state for it, so its
trip point is late by that much on a rising envelope.

**Frozen IMD3 off by the chain fit's shape.** With a Rapp curve and a two-term AM-PM, the model at
tt gave 7.89 dB of improvement at -1 dBm tones (frozen -35.4 dBc, adaptive -43.3 dBc, against
-36.4 and -46.0 dBc on transistors). Setting the fitted gain of each bias state against the chain
runs showed the Rapp curve 0.1 dB off near 0 dBm of output and the AM-PM missing a phase lead of
about 0.4 degrees that the chain builds up between -12 and -6 dBm and loses again above +2 dBm. A
fitted step between the states was already within 0.013 dB of the runs at every level. The AM-AM
now carries terms in u^2, u^4 and u^6 (largest error 0.035 dB) and the AM-PM a low-level term with
its own knee (largest error 0.19 degrees), and the same block runs give 9.54 dB (frozen -36.4 dBc,
adaptive -45.9 dBc).

**Detector fit stopped at slow_cold.** The first run of the model at every corner failed at
slow_cold with the detector fit out of function evaluations. The fit had driven the attack lag to
2.6 ps, against a lower bound of 1 ps, where the hold node follows each period's law at once and
the cost has no slope in that parameter, so it wandered there for two minutes of CPU with 2.0 mV
rms already reached. The attack lag is now bounded at 10 ps, below the 35.7 ps carrier period that
the fit resolves, and the fit is judged by its error (at most 6 mV rms) rather than by the
optimizer's own stop. At slow_cold the attack then sits on its bound with 2.0 mV rms, and at tt the
fit is unchanged (0.10 ns, 3.5 mV rms).

**Model and transistors part at -4 dBm tones.** Against the two-tone deck at other tone levels
(benches/model/twotone_level.sp at tt, extracted core), the model fitted at tt by commit 3317e3b
agrees at +1 dBm (improvement 2.00 dB against 1.74 dB) but not at -4 dBm (-10.2 dB against
-7.3 dB). Most of the gap is in the frozen case, which the model makes 1.9 dB more linear (-44.9
against -43.1 dBc), and moving the model's trip point by 4 mV, its lags by half or its decay slew
by 30% moves the improvement by at most 0.6 dB. The ramp that the chain is fitted from is
quasi-static, so the bias nodes' own response to a 100 MHz envelope is the likely cause. This is
not fixed.

**Comparator chatters at release at slow_hot.** The first run of the model at every corner failed
at slow_hot on the comparator's delay (57.7 ns), because the static run's slow ramp (1 mV/ns on
comp_in through 1 kohm) released the comparator three times: cmp fell at 94.49 ns, rose at
95.37 ns and fell again at 96.11 ns. The probe showed rep_e dropping by 2.0 mV and rising by
3.3 mV within a nanosecond of the first fall, and comp_in kicked by about 1 mV, so v_det over
rep_e crossed the release level at 93.62, 95.09 and 96.66 ns on a falling ramp. The fit now
takes the comparator's delays and the mirror's lags from the fast ramp's edges, which are clean
at every corner. The kick on rep_e at the comparator's edge is left to the detector and
comparator, and is not fixed here. In the loop v_det is driven by the sense follower rather than
through 1 kohm, so this run overstates it.
