Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who were given only the
specification and the plan. They worked concrete cases through it by hand at the worst corner and
reported the faults they could show. Every finding below was accepted and the plan was changed to
fix it; no limit of the specification was eased. A second reading of the plan added cases R1 to R4.

The last column names the bench or run that shows the fix. A run marked *not built* belongs to a
part that does not exist yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - A gain step of 1 to 2 dB, held for the 62% of each 10 ns envelope period that -1 dBm
       tones spend above 0 dBm, adds its own IM3; envelope arithmetic on a compressing output
       stage gives anything from +8 to -12 dB of improvement.
     - high
     - Mirror ratio near 1.2, for a step of 0.3 to 0.7 dB.
     - ``sparam`` (gain in both states, ``gain_step_db``), ``twotone``; model sweep *not built*
   * - DR2
     - Extra VGA current adds diffusion capacitance at a high-Q input match, so the step also
       turns the phase by 5 to 8 degrees per dB and caps the improvement near 2 to 3 dB.
     - high
     - A cap_cmim on the VGA base is switched out by the same edge, through an NMOS at 0 V. On
       the built circuit the output stage turned out to lag about 1.5 degrees at the envelope
       peak, so the capacitor now gives the step about 1.4 degrees of lead at tt (1.6 at -20 C),
       just past the plan's 1.5 degrees, which doubles the IMD3 improvement.
     - ``sparam`` (``phase_step_deg``), ``twotone``
   * - DR3
     - A resistor feed to the VGA base costing at most 1 dB gives a 1.1 to 2.7 ns time constant,
       too slow for a 100 MHz envelope.
     - high
     - The VGA base is fed through the match_in coils from a bypassed mirror node; loop lag at
       most 0.6 ns typical and 0.8 ns slow.
     - ``twotone`` (``loop_lag_ns``)
   * - DR4
     - A T of series C, shunt L and series C carries no DC, so neither collector had a supply and
       every base needed a resistor across a matched node (2.5 to 3.7 dB at the PA input).
     - high
     - Every network carries DC through its coils (match_in C-L-L, match_mid collector coil plus
       C-L-L, match_out L-L-C).
     - ``sparam`` (``loss_match_in_db``, ``loss_match_mid_db``, ``loss_match_out_db``)
   * - DR5
     - With the feed coil at the PA collector the collector sees at least 50 ohm and P1dB falls
       to 3.6 to 3.9 dBm at slow_cold, under the 5 dBm row.
     - high
     - L-L-C output T to 26 to 30 ohm at the collector; cascode bases at vcc.
     - ``p1db`` (adaptation on and off); ``sparam`` (``z_pa_col_real_ohm``)
   * - DR6
     - Recomputed matching losses of 5 to 9 dB bring the worst-corner cascade to 5.6 to 9.5 dB
       against the 9 dB row.
     - high
     - Coil feeds as in DR4; stage gains restated (16.7 dB typical, 12 dB worst).
     - ``sparam`` at every corner
   * - DR7
     - Cascode bases must sit at 1.29 V or more at slow_cold, above vdd, and a pull-down there
       draws about 5 mA per stage in power-down at fast_hot.
     - high
     - Cascode bases tied to vcc through ballast and bypass with no switch; only bottom bases,
       mirror nodes and followers are pulled low; reference diodes at 0.5 mA per emitter or less.
     - ``domain`` operating-point listing of every MOS terminal and HBT; ``power`` (``ipd_ua``)
   * - DR8
     - A PTAT ladder current moves the trip by -1.5 dB at -20 C and +1.5 dB at 85 C, and test
       mode cannot see it because its taps share the ladder.
     - high
     - Ladder current a weighted sum of Vbe/R and delta-Vbe/R on rppd, so the tap falls about
       0.1 mV/K with the detector.
     - ``trip`` at every corner
   * - DR9
     - The kit draws one mismatch per npn13G2 instance whatever its size, so a single
       sense/replica pair and a small comparator pair spend up to 2.5 dB of the trip budget.
     - high
     - Coupling k of at least 0.4, four or more separate instances per follower, a 4:32
       delta-Vbe core, comparator input devices of at least 25 um2.
     - ``trip`` with 16 mismatch samples (row ``trip_mismatch``)
   * - DR10
     - Symmetric hysteresis put both thresholds on test taps, so sampled results hung on
       sub-millivolt residuals and release below trip could never fail.
     - medium
     - All hysteresis below the trip tap, both thresholds midway between taps, a pass needing at
       least 2 taps between trip and release, bias_hi judged after two equal samples.
     - ``trip`` (``hysteresis_db``); ``testmode`` and ``seqsim`` *not built*
   * - DR11
     - A free-running 50 MHz tclk clocks about 27 sequencer flops in power-down, 33 to 44 uA
       against the 20 uA row.
     - medium
     - tclk is gated at the macro edge by a kit clock-gate cell enabled by test_en and not pd.
     - ``power`` (``ipd_pd_clock_ua``, ``ipd_pd_clock_test_ua``)
   * - DR12
     - A sweep whose length depended on the result delivered the word between tclk 28 and 56,
       a stuck-high comparator never finished, and one that never tripped read as a trip.
     - medium
     - Fixed-length sweep, found flags, a start bit, the word at a fixed count.
     - ``seqsim`` *not built*
   * - DR13
     - From a 1 us ramp the bias has headroom only in the last 50 to 65 ns, and a start-up fired
       by the pd edge never fires with pd held low through the ramp.
     - medium
     - 100 ns ramp in the bench; the start-up senses the core current.
     - ``startup`` (pd held low, and pd released after the ramp)
   * - DR14
     - A 28 GHz transient costs 2 to 3.5 ms of CPU a simulated picosecond, so the first run
       lengths needed 204 to 304 CPU minutes.
     - medium
     - Every RF run starts from the settled operating point; short ramps; CPU table restated.
     - CPU times in the README
   * - DR15
     - 28 GHz bypass capacitors of 2.8 pF charged at 0.15 mA take 26 ns and push the wake to
       about 56 ns.
     - low
     - Mirror nodes at most 4 pF charged by at least 0.4 mA; cascode bases stay at vcc.
     - ``wake``
   * - R1
     - With 0.5 dB of hysteresis and 0.5 dB tap steps, a good die with 0.4 dB of hysteresis and
       a small offset shows trip and release one tap apart and fails the pass bit.
     - medium
     - Hysteresis raised to 1.0 dB, so it exceeds one tap step under mismatch while release
       (-1.0 dBm) still falls midway between taps; the sequencer is to be judged with
       comparator offsets of a fraction of a tap.
     - ``trip`` (``hysteresis_db``); ``testmode`` cases *not built*
   * - R2
     - The gain row asks for the extracted core, but every bench simulates the schematic, so
       parasitics of the drawn VGA could cost the margin unseen.
     - high
     - ``sparam`` will instantiate the extracted vga, det and comp netlists once they are drawn,
       and fail without them.
     - *not built* (listed as ``gain_extracted``)
   * - R3
     - Taking the final gain from the end of an 80 ns wake run hides a slow bias tail and lets a
       late wake pass.
     - medium
     - ``wake`` takes the final gain from an AC run at the settled operating point with pd low.
     - ``wake`` (``gain_final_db``, ``gain_end_db``)
   * - R4
     - A 100 ns supply ramp can start a bias core through displacement current alone, hiding a
       dead start-up; a 1 ms ramp would not.
     - medium
     - ``startup`` adds a 1 ms ramp with pd held low from the zero-current state and reports the
       worse settling time, each from the end of its ramp.
     - ``startup`` (``settle_slow_ramp_ns``)

Review of the first circuit
---------------------------

The first whole circuit was read netlist by netlist and run at tt, slow_cold and four crossed
corners, with the burst bench probed at slow_cold (C1 to C6). A further reading of the next two
pieces of work, worked by hand against the kit and the netlists, added C7 to C11.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - C1
     - The ladder current that sets v_trip - rep_e (about 100 mV) was 37 uA less 17 uA, passed
       through single-instance npn13G2 mirrors, about 18% sigma on 20 uA and about 1.5 dB of
       trip. Measured: -2.66 to +1.84 dBm over 16 samples, sigma 1.58 dB.
     - high
     - The ladder current is the sum of a Vbe/R current, held across an rppd resistor by a loop
       around eight separate npn13G2 and copied by 40 um2 PMOS, and a PTAT copy of the core current
       on a 40 um2 PMOS, with no HBT mirror and no subtraction in its path. The followers are eight
       instances a side. At tt on the schematic the trip then spread from -0.39 to +0.56 dBm over
       16 samples (sigma 0.25 dB), and the threshold v_trip - v_det by 0.09 dB (sigma).
     - ``trip`` with 16 samples (``trip_mismatch``); ``ready`` with 16 samples (``threshold_mv``)
   * - C2
     - The trip ramp started at -2.5 dBm, so a die that tripped lower was reported at the start
       level and its release never seen (2 of 16 samples unmeasured).
     - medium
     - The ramp runs from -4 to +2.5 dBm and back, which spans the trip row's -2 to +2 dBm with
       0.5 dB to spare and reaches 1.6 dB of hysteresis below a trip at -2 dBm, and the post
       script fails a run in which cmp is high before the ramp rises. (It ran from -5 to
       +3.5 dBm until the CI run of 8acb931; the shorter ramp moved trip and release by at most
       0.02 dB at the four corners and took about a quarter less CPU time.)
     - ``hysteresis_mismatch`` on all 16 samples; pytest case of a trip below the ramp
   * - C3
     - At slow_cold v_det rested at 0.1 mV against 22 mV on rep_e, the threshold was still
       rising 53 ns after the pd edge, the comparator's flag cleared only after 34 ns, and rep_e
       and the ladder climbed 50 mV through a burst, so the first envelope period was missed.
     - high
     - The detector's base reference runs 80 uA into four diodes over 1.9 kohm, which lifts the
       follower emitters to about 0.17 V at slow_cold so both sinks stay saturated; the follower
       feeds are transmission gates, which conduct while vb_ref rises; the followers are eight
       instances a side; the comparator's bias flag holds cmp low until its gain stages settle.
     - ``burst`` at every corner (``function``); ``ready`` at every corner (``loop_ready``)
   * - C4
     - The loop lag was 1.23 ns against 0.6 ns planned (the comparator alone 0.71 ns), leaving
       0.65 dB of margin on the IMD3 row.
     - medium
     - The comparator was rebuilt at 4.9 mW (pair at 800 uA, a kick canceller on its reference,
       a held inverter on 2 kohm), 0.42 ns extracted at tt against 0.71 ns, and the VGA's share
       resistor now hangs from the glue inverter instead of an open switch, which took the mirror's
       step from 250 ps to 57 ps. The loop still misses the 0.6 ns budget and the comparator its
       0.3 ns share, so ``loop_lag`` and the comparator's ``delay`` stand in the pending list with
       their attempts recorded in the design failures.
     - ``twotone`` (``loop_lag``, and the stretch row ``imd3_margin`` at 7.5 dB); ``delay`` in
       signoff/comp.toml
   * - C5
     - The bias core is a feedback loop whose stability no bench showed.
     - medium
     - A whole-circuit deck takes the return ratio of the core loop and of the ladder's Vbe/R loop
       by Tian's method, through zero-volt probes in the bias cell, and steps a current into the
       core. Both margins must be at least 45 degrees at every corner (at tt 86.7 and 63.4).
     - ``bias_loop`` at every corner (``bias_core_margin``, ``bias_ladder_margin``)
   * - C6
     - The VGA current was set by one reference emitter against one instance, so gain and the
       gain step carried single-instance mismatch unseen.
     - low
     - The stage devices are split into single-emitter instances (C7), but one reference emitter
       still sets the stage current, because two against 22 halve the stage's density and detune
       the input. sparam runs over the mismatch samples (gain 26.0 to 28.0 dB at tt with the
       extracted VGA).
     - ``sparam`` with 16 samples (``gain_mismatch``; stretch rows ``gain_step_spread`` and
       ``phase_step_spread``)
   * - C7
     - The kit draws npn13G2 one emitter a fixed cell and LVS multiplies only m, so the VGA's
       Nx=11 and Nx=8 devices could not match a drawn VGA, and the two-tone bench's probe on
       the VGA device would vanish on extraction.
     - high
     - Every VGA device and the reference are single-emitter instances, and the VGA is drawn in
       Magic with the reference in the middle of the stage row. The trim capacitor (7.3 fF) and the
       share resistor (2.6 kohm, now driven from bias_hi) were retuned by two-tone runs on the
       extracted VGA. The two-tone bench reads the VGA current in match_mid's collector feed coil,
       which stays a schematic element.
     - vga LVS; ``twotone`` (``loop_lag_ns``)
   * - C8
     - After power-down the taps charged from zero through about 4.1 kohm into about 3 pF, a
       12 to 13 ns time constant, so the threshold was still short 50 ns after the pd edge.
     - medium
     - The tap capacitors are 0.3 pF and return to rep_e, so the taps ride up with the replica,
       and the pd edge kicks the detector's base reference up through its bypass capacitor before
       the bias current arrives. With the drawn detector and comparator the threshold settles in
       36 to 50 ns of the pd edge (CI run of 69cb18b); the rebuilt comparator's kick canceller costs most of the
       margin at slow_hot (see the design failures).
     - ``ready`` at every corner (``loop_ready``)
   * - C9
     - The first CI run took about 35 minutes, 40% of it the trip bench, and the next work
       reaches about 53 minutes on 8 cores.
     - medium
     - A 2 ps largest step on the trip, wake and burst decks, checked against 1 ps at tt (trip
       0.26 against 0.18 dBm, wake 9.88 against 10.06 ns, burst 0 errors in both, at about 55%
       of the CPU time); the block configurations run alongside the whole circuit. The drawn
       detector and comparator are simulated with their MOS fingers merged (and the detector's
       small couplings grounded), which took a trip run at tt from 583 to 368 s of CPU, and the
       trip and p1db decks use KLU (6 to 10% less CPU, same figures).
     - CI wall time in the README
   * - C10
     - The model as first planned had no test path, so a co-simulated sequencer had nothing to
       drive, and a co-simulation bench cannot read another bench's fit.
     - medium
     - The model carries force_en, the four select bits and the 16 tap voltages over rep_e, and
       drives cmp and bias_hi. The seqcosim bench runs its own DC runs of the extracted detector
       and comparator at tt, fits the taps and both thresholds with the model bench's fitting
       code, and runs the sequencer in Verilator through d_cosim against the model.
     - ``seqcosim`` (``seq_cosim``)
   * - C11
     - A doubled gain step (0.37 to 0.74 dB) stays in the band that DR1 calls best and moves
       gain by 0.4 dB against a 9 dB row, so no gating row would catch it.
     - medium
     - The model's gain-step sweep at tt keeps at least 6 dB of IMD3 improvement at -1 dBm
       tones for steps of 0.346 to 0.879 dB (make sweeps at commit 6e073a5). Two gating project rows hold the step
       to that band: ``gain_step`` on sparam.gain_step_db at every corner, and
       ``model_gain_step`` on the model bench's fitted step at tt. The planted circuit fault
       draws the VGA's trim capacitor at twice its side, which took the step to 1.25 dB on
       sparam and on the model's fit at tt (single runs of each outside CI), and each row is
       named by one entry of that fault.
     - the faults ``trim_doubled_sparam`` and ``trim_doubled_model``; the vga configuration's
       ``gain_step`` row (0.3 to 0.7 dB)

Review of the built specification
---------------------------------

The built circuit (80e43e4) was run whole in a clean-clone CI run, its model was fitted at the four
locked corners and scanned over gain step and phase step, and its netlists and layouts were read
(F1, F5, F6). A reading of the next two pieces of work by hand against the netlists, the design
failures and those runs added F2 to F4.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - F1
     - The IMD3 improvement at -1 dBm tones is 9.7 dB at tt but 3.5, 3.6 and 3.4 dB at
       slow_cold, slow_hot and fast_hot, because the step and lead are fixed (0.46 to 0.52 dB,
       1.0 to 1.7 degrees) while the model fitted at each corner needs 0.6 to 1.25 dB and 0.7 to
       4 degrees.
     - high
     - The output stage's spread over the corners is reduced at its cause, then the step is
       made to follow process and supply and the lead to follow temperature.
     - ``twotone`` at every corner (``imd3_slow_cold``, ``imd3_slow_hot``, ``imd3_fast_hot``,
       ``function_corners``); the corner scan of ``make sweeps``
   * - F2
     - The slow corners' best step (1.1 to 1.3 dB) lies outside both gain-step rows (0.346 to
       0.879 dB on the whole circuit, 0.3 to 0.7 dB on the VGA), which stay and also guard the
       doubled-trim fault. At a 0.7 dB step the slow corners reach only about 5.6 dB with the
       ideal lead.
     - high
     - The slow corners' frozen IMD3 is brought down first, by about 1.5 dB, so that their best
       step falls near 1.0 dB and a step inside the rows gives about 6.7 dB. This gates the
       rest.
     - ``twotone`` at the slow corners (frozen IMD3); ``gain_step`` and the vga configuration's
       step row at every corner
   * - F3
     - A setting chosen from temperature alone cannot follow the step, which process and supply
       set. At 85 C it would have to lie between 0.74 dB (slow_hot) and 1.18 dB (fast_hot), and
       a slow die at 27 C would keep the tt setting and about 3.5 dB, while no locked or crossed
       corner is slow at 27 C.
     - high
     - Only the lead may be set by a temperature mode, and the step follows process by circuit.
       If a mode is added, ss and ff at 27 C join the crossed corners.
     - ``make crossed``
   * - F4
     - The CI run of 80e43e4 took 53 minutes for 355 CPU minutes (84% packed). Three more
       two-tone runs bring it to about 397 CPU minutes, 50 minutes even when perfectly packed,
       and the savings named earlier (burst length, trip step) were already taken.
     - high
     - A per-bench CPU budget of about 300 CPU minutes is written before any run is added. The
       two-tone deck corrects each mode's level on a 10 ns run from an envelope null, the trip
       and P1dB ramps and the wake run are shorter, and each shortening was checked against the
       longer run at tt.
     - CI wall time and the CPU table in the README
   * - F5
     - The comparator's edge kicks rep_e by 2 to 3 mV through the tap capacitors, so cmp fell,
       rose and fell again on a slow release ramp at slow_hot. Moving the tap capacitors off
       rep_e would undo about 20 ns of loop readiness, where 1.5 ns of margin is left.
     - medium
     - The threshold switches' charge is cancelled inside the comparator and its reference is
       parked near its tap in power-down. The ready bench at slow_hot is run on every attempt.
     - ``slowramp`` at every corner (``slowramp_rise``, ``slowramp_fall``); ``ready``
       (``loop_ready``)
   * - F6
     - At the crossed corner ff, 85 C, wcs passives the startup deck stops with a timestep too
       small 494 us into its 1 ms supply ramp, so start-up is not shown there. cmp also goes
       high while vdd passes 0.87 to 0.90 V on the slow ramp at slow_cold.
     - medium
     - Start-up is shown at the crossing, and cmp is held low until the comparator is biased.
     - ``make crossed`` (``startup`` at fast_hot_wcs)
