Design review
=============

The plan of the converter was reviewed before any design work, and the cases below were found by
working concrete cases through it. Each row gives the failing case, its severity, the fix taken and
the test or run of this project that covers it. Where the covering part is not built yet, the row
says so and names the part.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Op-amp reset release and amplify switches on one edge through separate buffers: 5% of the
       floating top-plate charge drains to vcm and moves the residue by 15 mV at mid-scale.
     - serious
     - The logic releases the reset at the end of tick 7 and closes the amplify switches half a
       tick later. The array keeps Cf across the op-amp at all times and clears it by shorting it,
       so no clear and connect pair exists that could overlap.
     - RTL phase check in ``make rtl-test`` (reset falls at least half a tick before amplify
       rises), its planted fault ``reset_amplify_swap``, and converter_ramp at every corner.
   * - R2
     - The fourth stage-1 latch fired on the edge that also turned the preamp off and joined the
       top plates to the op-amp.
     - minor
     - The preamp stays on until the fourth decision is taken in the middle of tick 8.
     - RTL phase check (latch pulses only while the preamp is on); stage1_residue. The run with
       inputs 3 mV from a fourth-bit threshold is not yet made.
   * - R3
     - The latency did not follow from the timing table, and D1 had no register to wait for D2.
     - minor
     - D1 pipeline register; dout and valid update 24 ticks after the start of a conversion.
     - RTL converter bench in ``make rtl-test`` checks the 24-tick latency at both speeds.
   * - R4
     - The CMFB loop bench pinned its node with 1 Tohm, which leakage overrides at ff_hot and which
       opens the common-mode loop at DC.
     - serious
     - Both loops closed at DC by 100 Mohm in series with the voltage that the preceding transient
       left on each capacitor; the bench stops when the common modes differ by more than 10 mV.
     - opamp_loop at every corner and both speeds.
   * - R5
     - The CMFB capacitors hold the wrong state after reset, power-up and a speed change.
     - serious
     - speed is synchronised and applied at a conversion boundary; valid stays low for 16
       conversions after reset and after each speed change; benches count conversions after valid.
     - RTL converter bench checks the blanking; converter_ramp counts after valid. The recorded
       speed-toggle run at ss_cold is not yet made.
   * - R6
     - The redundancy budget left out the op-amp offset, the array's attenuation and the stage-2
       offset, and levels at the thresholds could not show a decision error.
     - serious
     - Budget kept at the residue with design targets for each offset; the 16 levels sit 30 mV from
       a threshold; decision_error_mv is printed beside peak_mv.
     - stage1_residue over its 16 samples and the goal on peak_mv. The 200-sample run and the
       model's offsets wait for the model.
   * - R7
     - The op-amp's tightest headroom is at ff, 85 C and 1.08 V with bcs resistors, which no CI
       corner reaches.
     - serious
     - PMOS load and cascode sized for that crossing.
     - Run of the op-amp at that crossing before the corners close (see the design notes).
   * - R8
     - bias_startup could not fail with a dead start-up circuit, because a slow supply ramp seeds
       the loop through junction capacitance.
     - serious
     - A second start from the zero-current state with the supply already up, at both speeds.
     - Planted fault ``bias_no_startup`` must fail bias_started.
   * - R9
     - Amplify settling ran out of time at ss_cold with the real load and feedback factor.
     - serious
     - gm of 0.8 mS per input device at ss_cold, phase margin designed at 65 degrees, stage-2
       bottom plates back at vcm before tracking.
     - opamp_loop and stage1_settling at ss_cold.
   * - R10
     - CI time was undercounted by a factor of seven.
     - serious
     - Short benches, the stage-2 array alone as the stage-1 load, mismatch runs first.
     - The CPU-time table in the README, from the last CI run.
   * - R11
     - The power rows see only the transistors, since the logic runs as a model.
     - minor
     - The logic's power comes from the flow's report with the switching of a converter run on
       the routed netlist, and goals hold the transistors to 0.6 and 0.2 mW, the logic to 0.5 and
       0.2 mW and their sums to 1.1 and 0.4 mW at 10 and 2.5 MS/s.
     - logic_flow and the power goals in signoff/adc.toml.
   * - R12
     - The DNL stretch row fails in the worst draw.
     - minor
     - Aim at 68 dB and 0.6 mV of settling error. The model's worst draw still gives 0.86 to
       1.0 LSB, from the mismatch of the 31 fF units and, at ss_cold, a residue about 1% short of
       its span, so the stretch row stays missed.
     - model_sndr's dnl_lsb at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Sixteen evenly spaced ramp levels all give D1 = k with the same residue, so a dead stage 2
       or a wrong interstage gain leaves the codes on a straight line.
     - serious
     - The ramp levels are 64k + 4 (5k mod 16) + 2.5 LSB below full scale, which scatters the
       residues over the stage-2 range, and the codes are fitted against the applied levels.
     - converter_ramp; a unit test shows that stage 2 stuck at 64 gives a fit error above 20 LSB.
   * - S2
     - residue_range passes with a stage-1 decision error of any size, since a wrong decision at
       these levels gives about 270 mV against a limit of 300 mV.
     - serious
     - A goal holds the residue_range figure, the worst peak_mv over the samples, below 150 mV;
       the locked row stays.
     - stage1_residue and its goal.
   * - S3
     - Settling was tested at half the residue that the op-amp must settle with a comparator
       offset inside the redundancy.
     - serious
     - stage1_settling adds differential inputs of +635 and -635 mV, whose residues reach about
       290 mV.
     - stage1_settling at every corner. In the CI run of 2026-12-20 (schematic) it reads
       0.82 mV at tt and misses at ss_cold and ff_hot (9.47 and 9.42 mV), which the pending
       list records.
   * - S4
     - valid can rise before the bias generator has started, because the generator may take 5 us
       and the blanking lasts 1.6 us at 10 MS/s.
     - serious
     - reset_n must be held low until 5 us after the supply reaches 90%, as the README states; the
       bias has then started and the 16 blanked conversions settle the CMFB.
     - bias_startup bounds the start-up at 5 us.
   * - S5
     - Model agreement levels at the code centres or 30 mV from the thresholds hide a wrong
       interstage gain.
     - serious
     - The model_agreement bench is to use levels whose residues spread from -140 to +140 mV over
       several stage-1 codes, with both signs near full scale, compared without fitting.
     - Not yet: waits for the model.

Review of the first landing
---------------------------

The first landing was read against the specification at tt, ss_cold and ff_hot, from operating
points and short transients of the cells and from its CI run. Each finding below was checked
before it was acted on.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - At ss_cold the gain-boost amplifiers crossed at 35 MHz with 47 degrees of margin, near the
       main loop, and their doublet left 5.4 mV of a 300 mV residue at the end of amplify, which
       the main loop's phase margin could not show.
     - serious
     - Faster boosters (larger tail, self-cascode top of 0.3 um, shorter mirror), now crossing at
       123 to 134 MHz with at least 63.9 degrees at speed 1.
     - opamp_loop prints booster_phase_margin_deg, held by a goal of 60 degrees, and
       crossover_mhz; stage1_settling at every corner.
   * - F2
     - At ff_hot the input pair and boosted cascode had 0.21 V below the lowest output against
       0.36 V of Vdsat, so a 290 mV residue pushed both into triode.
     - serious
     - Input pair of 32/0.2 um with a higher threshold, boosted cascodes of 48/0.3 um and 1.5
       times the tail current; no change of architecture.
     - stage1_settling and opamp_alone at ff_hot; the crossing of ff, 85 C and 1.08 V in the
       crossing runs.
   * - F3
     - The bootstrapped switch put 2.07 V across M5 at vin = 0.9 V and 1.32 V, on a 1.2 V device.
     - serious
     - Boosted NMOS in an isolated p-well on the capacitor's bottom plate, edges ordered by a
       delayed copy of track; no device sees more than the supply.
     - input_switch_stress at every corner with a goal of 1.32 V; input_switch_linearity with a
       goal of -74 dBc.
   * - F4
     - The settling reference, at a clock four times slower, still moved 1.5 mV at ff_hot, so a
       slow tail could pass.
     - serious
     - Reference at a clock sixteen times slower, and the measurement fails when it moves more
       than 0.12 mV over the second half of its amplify phase.
     - stage1_settling; tests/test_residue.py.
   * - F5
     - A dead, inverted or half-gain converter passed the ramp rows, since the line fit absorbs
       gain and offset.
     - serious
     - The ramp measurement prints gain and offset, held by goals of 5% and 16 LSB, and refuses
       codes that do not rise.
     - converter_ramp and its goals; tests/test_linefit.py.
   * - F6
     - Measurement tests that could not fail: sign of a deviation, both orders, a non-monotonic
       start-up, repeated reads after a failed measure, a wall time labelled as CPU time.
     - minor
     - Each test made to fail on the old code; the stage-1 decks stop when a sampling instant
       does not advance, and the residue reads are checked against the programmed levels.
     - tests/ in ``make test``.
   * - F7
     - The comparator offset bench holds its inputs with 50 ohm and reads one latch event, so it
       sees neither kickback nor decision history.
     - minor
     - A recorded run finds the thresholds of the first and fourth decisions on the real array
       with floating top plates, after a conversion of the opposite sign.
     - ``make comparator-in-stage``, in the recorded runs.
   * - F8
     - ``make ramp`` failed on a fresh clone: ``--at speed=1`` also judged the 2.5 MS/s power row
       on the 10 MS/s run, and the plot read a folder that does not exist.
     - serious
     - ``make ramp`` runs the ramp deck at tt and 10 MS/s under the recorded-run configuration,
       which judges no row; CI runs it beside the sign-off.
     - .ci/run.

Review of the logic
-------------------

The conversion logic and its RTL tests were read against the timing table and the ports. Each
finding below failed a test on the old logic or its old tests before it was repaired, and the test
stays in ``make rtl-test``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - converter_tb converted no level between 512.5 and 560 LSB past full scale, so clip
       thresholds of 16 in place of 32, or 1070 in place of 1055, passed every RTL test, and an
       input 0.6% below full scale would then read 1020.
     - serious
     - converter_tb converts levels 1 to 48 LSB past full scale on both sides, and every one of
       the 1024 codes at 10 MS/s. Clip thresholds of 16 and 1070 now fail it (41 and 39
       conversions).
     - converter_tb; the logic bench, with the fault upper_clip_missing.
   * - L2
     - The speed synchroniser's two flops had no reset. With the clock stopped during reset,
       speed_bias was unknown for the whole first conversion (32 unknown bits in the new reset
       test).
     - serious
     - Both flops reset to 1, the fast mode, whose higher bias settles at either clock. A start at
       10 MS/s sees no change of speed. A start at 2.5 MS/s runs conversion 0 on the fast bias
       and then blanks 16 conversions from the change, so its first valid code is conversion 17.
     - reset_tb, with a power-up and a reset with the clock stopped; converter_ramp at 2.5 MS/s.
   * - L3
     - latch1 and clk2 were the clock ANDed with an enable from a falling-edge flop, so clock-tree
       skew could make a runt pulse that fires a comparator early, and the timer saw no gating
       check, since the gated clocks reach ports and not registers.
     - serious
     - Both pass through latch-based clock gates, the kit's sg13g2_lgcp_1 in synthesis and a
       latch and AND of the same function in simulation, whose enable checks the kit's Liberty
       times. With the enables 600 ps early or late at the gates, the old gating changed 5760
       samples of the gated clocks and the new one none.
     - gating_tb; logic_flow's slacks.
   * - L4
     - reset_tb waited for amplify without a bound, so a stuck output hung the test.
     - minor
     - Every wait in the RTL tests is bounded, and each test fails at its own time limit. With
       amplify stuck low the test now fails after 32 cycles.
     - tests/rtl/adc_bench.svh, shared by the RTL tests.
   * - L5
     - The comments of converter_tb and phase_checker claimed more than the tests did: converter_tb
       covered 1005 of the 1024 codes at 10 MS/s, and phase_checker missed an opamp_reset rise at
       the same instant as the amplify fall.
     - minor
     - converter_tb converts every code and fails unless each comes out right. phase_checker
       records the time of each edge and checks the other signal, so an overlap of zero width
       fails in either order.
     - converter_tb and phase_tb.

Review of the amplify path, the benches and the start
-----------------------------------------------------

The landed converter was read again with the stage1_settling deck rerun at ss_cold with its
internal nodes saved and one change at a time, the loop bench at every corner, the whole
converter started from several inputs, and the comparators against the logic's timing
constraints. One part of T1 was wrong, as the row says. The covering rows run in CI. A run
marked recorded is a bench of the recorded-run configuration whose figures were read while
designing; the recorded runs document does not hold it yet. The review's other findings are not
in this table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - residue_settling read 2.06 mV at ss_cold: the 16 um amplify transmission gates near
       threshold slowed the main closed-loop pole from about 6 to 8.1 ns; 0.3/0.6 um CMFB
       switches left the refresh capacitors 65 mV behind the outputs into amplify; the
       stage-2 array was named for the 0.43 mV of memory of the previous sample.
     - serious
     - Amplify switches of 4 um NMOS with gates bootstrapped from vcm (0.25 kohm at ss_cold);
       CMFB switches of 3/6, 1/4 and 1.2/2.4 um, the refresh switches closed whenever amplify is
       low. The memory was the stage-1 preamp's off state, not the stage-2 array: a PMOS
       equalises the preamp outputs while the preamp is off, and the stage-2 array is unchanged.
       The settling error on the new bench is 0.29 mV at ss_cold, 0.03 mV at tt and 0.04 mV at
       ff_hot while designing.
     - residue_settling at every corner (1.75 mV at ss_cold on the old design with the new
       bench); converter_memory, recorded (0.86 mV on the old design, limit 0.3 mV);
       amplify_switch_stress at every corner.
   * - T2
     - opamp_loop at ss_cold read 140.9 degrees at an 89.8 MHz crossover, twice that of tt,
       because the amplify switch's zero kept the loop within 1.5 dB of unity from 59 to
       188 MHz.
     - serious
     - The bench takes its crossover from the loop table and fails a loop that crosses unity more
       than once or stays within 3 dB of unity over more than 1.5 octaves; a limit of one octave
       fails a one-pole loop on rounding. It prints the overshoot of a 300 mV step. The
       comparator sits on the top plates as in stage 1. The new loop at ss_cold crosses at
       39.7 MHz against 40.8 MHz at tt, within 3 dB for 1.29 octaves.
     - opamp_loop at every corner and speed (3.04 octaves at ss_cold on the old design); rows
       loop_unity_band and loop_step_overshoot with a goal of 10%; tests of measure.loop.
   * - T3
     - The settling reference slowed every phase sixteen times, so the top plates floated 500 ns
       before amplify and lost 0.83 mV at ff_hot; the drift check saw only the second half of
       amplify.
     - serious
     - Only the amplify phase is slowed; the drift is checked before every clock edge over the
       stretched phase.
     - settling_reference, recorded: 0.83 mV between the old reference and an amplify-only one
       slowed 32 times at ff_hot, 0.025 mV for the new one, limit 0.12 mV.
   * - T4
     - The notes and the pending reason put what was left of the settling error down to the
       op-amp's own settling, needing twice its power.
     - serious
     - Notes and pending list rewritten from the split of the error (Residue settling at ss_cold
       in the design notes); residue_settling leaves the pending list.
     - residue_settling at every corner.
   * - T14
     - No transistor run showed the comparators deciding within the 2.2 ns that the logic's
       constraints give them.
     - margin
     - None needed: from the clock at the kit's buffer to the output at the logic's input
       buffer, 1.12 and 1.16 ns at 1 mV at ss_cold against the 2.0 ns left after the logic's own
       0.19 ns; the logic's slack is unchanged.
     - comparator_delay, recorded at three corners.
   * - T15
     - The converter's operating point failed at tt for an input of +127 mV ('timestep too
       small') and converged only by ngspice's transient fallback at others, since every
       control is low before the logic's first clock edge and the top plates, sum nodes and
       CMFB capacitors then have no DC path.
     - serious
     - reset_n forces sample1, opamp_reset and sample2 to their reset levels at their drivers,
       so both arrays' top plates sit at vcm and the op-amp in its reset from power-up on; the
       converter decks hold only the CMFB node, whose path is capacitive by design.
     - converter_start, recorded: six inputs from -598 to +598 mV at three corners, each
       converging by gmin stepping, with the codes after the first exact at ss_cold and within
       one code elsewhere; the old design fails at +127 mV at tt.
   * - D1
     - README and datasheet figures predated the amplify-path changes, and five statements claimed
       more than their runs held.
     - minor
     - Figures from the CI run at commit f1a48a0 and ``make power-split``; the statements narrowed.
     - README, datasheet.
