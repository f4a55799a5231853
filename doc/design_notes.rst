Design notes
============

Each design failure met while building the converter, with its cause and the fix taken. Figures
come from runs made while designing, with `signoff sim` on the project's benches or with scratch
ngspice decks of the same cells, at the corner that each note names, and are from the schematic
netlists unless a note says extracted. A figure from a CI run names that run.

Integration
-----------

Operating point of the switched-capacitor benches
   Cause: the logic's outputs stay low at the operating point, because the co-simulated model sees
   no clock edge before the transient, so every switch is open and the top plates, sum nodes and
   CMFB capacitors have no DC path. ngspice stopped with "timestep too small" in the transient
   operating point. Fix: ``rshunt=1e12`` in the sign-off options, 1 Tohm from every node to ground,
   which leaks 0.6 pA and moves a 0.5 pF node by about 0.1 uV in a conversion.

Wrong conversion read in the stage-1 benches
   Cause: the residue was read at the n-th falling edge of sample2, and the bridge's first move
   from its unknown level at time 0 counts as an edge. Fix: each conversion's edge is searched
   from its tick 12, which also tolerates a conversion that starts one tick late.

Slow stage-1 benches
   Cause: a transient step of 50 ps capped the time step, 125 points a tick. Fix: a 0.5 ns step;
   the time step then follows the truncation error, 40% fewer points.

Operating point of the converter with the extracted op-amp
   Cause: converter_ramp, which started from no initial state, stopped at its operating point
   ("timestep too small" after gmin and source stepping) once the op-amp was extracted and the
   top-plate shorts were in; each alone converged, the extracted op-amp only after gmin stepping
   failed. Fix: the CMFB node, the sum nodes and the op-amp outputs start at their settled values
   of the corner, as in the stage-1 benches; the operating point then converges at every corner.

Operating point at some inputs
   Cause: the logic's outputs are all low until its first clock edge, so at the operating point
   both arrays' top plates, the sum nodes and the CMFB capacitors had no DC path. Gmin and source
   stepping failed at every input and only ngspice's transient fallback found a point, which a
   copy of the ramp deck reached at -598 and 0 mV but not at +127 mV at tt ("Transient op
   failed, timestep too small"). Holding either array's top plates at vcm alone let the operating
   point converge by gmin stepping. Fix: reset_n forces sample1, opamp_reset and sample2 high at
   their drivers through an sg13g2_nand2b_1 before each sg13g2_buf_4, which are their reset
   levels in the logic too, so both arrays' top plates sit at vcm and the op-amp in its reset
   from power-up on. The recorded converter_start run converges by gmin stepping at six inputs
   from -598 to +598 mV at tt, ss_cold and ff_hot, and the converter decks no longer hold the
   sum nodes and outputs. The CMFB node has only capacitors by design and keeps its initial
   condition of the corner; without it the operating point still converges, with the node at
   0.16 V at tt, and the blanked conversions would have to bring it back.

Start-up fault stopped the bench instead of failing it
   Cause: with the start-up device removed from both the schematic and the drawn bias generator,
   bias_startup at tt and speed 0 stopped at 7.06 us with "timestep too small" on the supply node
   while leakage started the core, so the sign-off counted an error and not the fault's failure.
   Fix: the bench's step limit is 5 ns in place of 20 ns. The faulted copy then runs at every
   corner and stays at zero current at ss_cold (bias_started fails), and the design itself still
   starts within 0.295 us at every corner.

Goal on a bench figure
   Cause: the goal on the boosters' phase margin named ``opamp_loop.booster_phase_margin_deg``,
   which a sign-off run does not keep, so the goal could not be judged in the CI run of 2026-12-21.
   Fix: a stretch row prints the figure at every corner and speed, and the goal bounds that row.

Main job failed on a fresh clone
   Cause: ``make ramp`` ran ``signoff sim --at speed=1``, which sets the parameter in place of
   each row's own, so the 2.5 MS/s power row was judged on the 10 MS/s run (0.442 mW against
   0.4 mW) and the command exited 1; the plot step then read a folder named ``tt_speed_1``
   where the run wrote ``tt_speed_1.0``. Fix: ``make ramp`` runs the ramp deck under the
   recorded-run configuration, which judges no row, reads the folder that the run writes, and CI
   runs it beside the sign-off.

Layout rebuilt under a running bench
   Cause: ``make layout`` remade the GDS on every call, and CI's main job reads it while
   ``make test`` starts. Fix: a stamp after the KLayout step, made only when a script changes.

CI time with the extracted op-amp
   Cause: the CI run of 2026-12-21 took 61 minutes, 54 of them in ``signoff/adc.toml``, and
   305.6 minutes of single-threaded runs. Magic writes the op-amp as 290 single fingers against
   the schematic's 61 devices, and evaluating the devices takes nine tenths of a run, so a
   stage-1 bench with the extracted op-amp ran about a fifth slower. Every clock edge costs 40 to
   80 time points, since ngspice restarts its step after each breakpoint of the sources and the
   logic's bridges, and the tick's quiet half costs few, so a longer step limit helps little.
   ``make ramp`` ran on two cores beside eight sign-off runs, and the longest benches started
   last. Fix: the converter's sign-off simulates Magic's netlist with identical fingers merged
   into one device with m (78 devices, ``make merged``), which reads the opamp_loop figures of
   Magic's own netlist within 0.003 degrees and a residue within 0.1 uV; stage1_residue,
   stage1_settling and converter_ramp integrate by the trapezoidal rule, which takes a tenth to a
   quarter fewer points and moves a residue by at most 0.06 mV; the ramp's step may reach a fifth
   of a tick and the settling reference's 10 ns; stage1_residue has one warm-up conversion in
   place of two; the three sign-offs run side by side on seven, one and one cores, with
   ``make ramp`` and ``make opamp-schematic`` after it on two more. The CI run of 2026-12-21 at
   commit 3e2f296 then took 29.6 minutes from its first make step, 28.1 of them in
   ``signoff/adc.toml`` and 164.1 minutes of its runs. The sign-off starts its runs in the order
   of the specification's rows, whatever the order of the benches, so the ramp runs start about
   15 minutes in and end the run. A trial of ``signoff/adc.toml`` on six cores beside
   ``make ramp``, before the single warm-up, took 34.5 minutes and 187.5 minutes of runs. Its
   figures matched the first CI run's within 0.03 mV of settling error and 0.01 dB of gain,
   except that the mismatch samples of stage1_residue drew anew, since the merged op-amp has
   fewer devices to draw for, and read 56.0 mV of largest residue against 72.6 mV.

Stock flow under a parallel make
   Cause: the first clean-clone CI with the logic flow stopped at the flow's floorplan step ("no
   rule to make target 2_1_floorplan.sdc"), because the flow's make, started by the sign-off from
   ``make -j 3``, inherited that make's jobserver and ran its steps out of order. Fix: the flow
   gets a make of its own, with MAKEFLAGS cleared and -j 1.

CI time with the model, logic and flow
   Cause: the model, logic and flow benches added about 40 minutes of runs, and the same
   clean-clone CI took 44 minutes, with the ramps starting 16 minutes in on seven cores. Fix: the
   converter's sign-off takes all eight cores, the other sign-offs, the RTL tests and
   ``make opamp-schematic`` run beside it at a lower priority, the builds run in parallel, and the
   ramp reads 33 conversions in place of 34. The ramps then start about 9 minutes in, and the CI
   run at 2304774, which ran no ``make ramp``, took 24.9 minutes. ``make ramp`` now runs one speed
   in place of two beside the sign-off.

Fingers merged into ng
   Cause: the first merge gave each device the summed width with the finger count in ng. The
   kit's model then gives a device of three fingers 26.3 fF of gate capacitance against 29.5 fF
   for the same fingers drawn apart, and opamp_loop at tt on the extracted op-amp, run while
   designing, read a crossover of 47.3 MHz against 43.8 MHz. Fix: identical fingers merge into m, which the model multiplies exactly.

Bias generator
--------------

Start-up without the start-up device at tt
   Cause: with the start-up device removed, leakage of the off PMOS mirror still starts the core
   from its zero-current state within about 5 us at tt and 0.4 us at ff_hot. At ss_cold it stays
   at zero current, so the planted fault is caught there (bias_ua near 0) and at tt by the start-up
   time. Fix: none needed in the design; the fault's row is bias_started, judged at every corner.

Core current above target
   Cause: a first 12 kohm source resistor gave 7.8 uA a branch at tt, not 5 uA. Fix: rppd of
   27.5 um, 15 kohm, which gives 5.9 uA a branch (11.8 uA at the op-amp output at speed 1).

Cells without a schematic at the extreme corners
   Cause: the configuration named the cells' netlists only under ``netlist``, and the sign-off
   asks for ``schematic`` on every row that runs at more than one corner, so opamp_loop,
   bias_startup, stage1_settling and the converter ramp at ss_cold and ff_hot had no figure in the
   first CI run. Fix: ``schematic`` names the same xschem netlists.

Goal on the wrong figure
   Cause: the goal that holds the residue below 150 mV named the bench figure
   ``stage1_residue.peak_mv``, which a run over mismatch samples does not keep. Fix: the goal
   bounds ``spec.residue_range``, the row's worst over all samples.

Residue error from the preamp's gate charge
   Cause: the plan turned the stage-1 preamp off in the middle of tick 8, when the top plates are
   floating and about to join the op-amp. Its input pair then returns gate charge to the top
   plates, and the differential part follows the top-plate voltage, so it lands in the residue as
   an error that grows with the residue: residues of 30 mV read 28 and -40 mV at tt. Fix: the
   preamp is on from tick 3, while the top plates are still held at vcm, to the end of tick 15,
   after stage 2 has sampled. The same two residues then read 30 and -33 mV with the preamp held
   on in a scratch run. The preamp now runs 13 ticks of 16 instead of 4.5, about 110 uW more at
   10 MS/s at tt.

Switches at vcm too weak at ss_cold
   Cause: a transmission gate at 0.6 V with a 1.08 V supply leaves both devices near threshold at
   -20 C; the 2 um amplify gate measured 27 kohm at ss_cold, and the 4 um vcm gate of the 8-unit
   group 3.4 ns with its load, which is more than the tick before the first decision. Fix: vcm
   gates of 2 um a unit in stage 1 and 0.15 um a unit in stage 2, top-plate reset and amplify
   gates of 16 um, and stage-2 reference switches doubled.

Amplify path
------------

Residue settling at ss_cold
   Seen: stage1_settling read 9.47 mV at ss_cold in the first landing's CI run, 4.27 mV after the
   op-amp redesign, and 4.51 mV with the repaired input switch. Three parts were found at ss_cold
   by splitting the error into a part that grows with the residue and a part that grows with the
   input step between conversions (mV at the residue for each volt):

   - The stage-2 array's 4 um top-plate resets to vcm, about 13 kohm at ss_cold, put a branch of
     about 4 ns in series with the 320 fF array on the op-amp's output. Fix: 16 um resets and a
     16 um transmission gate between the two top plates, driven by sample, with its inverter
     widened. The residue part fell from -7.95 to -5.3 mV/V.
   - At the start of tick 3 the preamp's turn-on kicked the stage-1 top plates apart by 0.3 to
     0.4 mV with the sign of the input step, and the 16 um resets took 2.3 ns to remove it, so
     about 0.4 mV was left at the sampling instant. The bottom plates followed the input within
     0.03 mV, so input tracking was not the cause. Fix: a 16 um transmission gate between the
     stage-1 top plates, driven by sample, and resets of 8 um, which cut the time constant to
     0.9 ns. The step part fell from -2.14 to -0.11 mV/V. A 24 um short with 16 um resets cut it
     to -0.13 mV/V but added junction load to the top plates and slowed amplify.
   - Doubling every main op-amp device brought the schematic's error to 2.62 mV for 0.24 mW more
     and a slower booster, so it was not taken. 32 um amplify switches stopped at the operating
     point.

   With both shorts, stage1_settling reads 1.58 mV at ss_cold on the schematic while designing
   (0.13 mV at tt, 0.73 mV at ff_hot), and 2.03 mV at ss_cold, 0.13 mV at tt and 0.78 mV at ff_hot
   with the extracted op-amp in the first CI run of 2026-12-21; the CI run at commit 3e2f296, with
   the merged op-amp netlist and trapezoidal integration, read 2.06, 0.09 and 0.79 mV. What was
   left, -5.25 mV/V of residue at ss_cold, was then put down to the op-amp's own settling into its
   real load. A scratch copy of the extracted stage1_settling deck at ss_cold with the bias
   resistor 10% and 15% shorter, which in the constant-gm generator should raise every bias
   current by about 23% and 38%, read 1.68 and 1.51 mV, so more current alone would need about
   twice the op-amp's power and less room at ff_hot.

   A rerun with the internal nodes saved and one change at a time split the 2.06 mV otherwise:
   the main closed-loop pole slowed by the amplify switch (tau 8.1 ns in place of 6.0 ns), a load
   current from the CMFB capacitors that outlasted the read, and memory of the previous sample
   that the old reference, slowed in every phase, mistook for settling. More op-amp current would
   have helped only the first. Fix: the bootstrapped amplify switches, the wider CMFB switches
   with the refresh switches closed whenever amplify is low, the preamp equaliser and a reference
   slowed in amplify alone, each in its note below. stage1_settling on the extracted op-amp then
   read 0.288 mV at ss_cold while designing, and reads 0.288 mV at ss_cold, 0.031 mV at tt and
   0.036 mV at ff_hot in the CI run at commit f1a48a0.

Amplify switches slow at ss_cold
   Cause: the 16 um transmission gates between the stage-1 top plates and the sum nodes sat near
   0.6 V with both devices near threshold at ss_cold, 3.25 kohm on about 0.65 pF. They put a zero
   in the feedback factor near 67 MHz, and the residue approached its final value with 8.1 ns in
   place of 6.0 ns. A 32 um gate had stopped at the operating point. Fix: a 4 um NMOS a side in
   an isolated p-well, its gate bootstrapped from vcm to vcm + 0.85 vdd in amplify with the input
   switch's edge order. It measures 0.25 kohm at ss_cold and puts 5 fF on each sum node in place
   of 34 fF at tt. With the old CMFB switches, stage1_settling at ss_cold went from 2.06 to
   1.07 mV.

Bootstrap drawing charge from vcm
   Cause: the NMOS that lifts the switches' p-well to vcm conducts against the well's pull-down
   for the first 0.4 ns of amplify, 460 fC from vcm a conversion with 2 um. Fix: 0.5 um, 140 fC
   at tt. The gate reaches 1 V 0.5 ns later at ss_cold, and stage1_settling moves by 0.02 mV.

CMFB switches too weak at ss_cold
   Cause: the op-amp's 0.3/0.6 um CMFB switches measured 104 kohm at vcm and 270 kohm at the CMFB
   level at ss_cold. The refresh capacitors were 11 mV off their level when reset ended and
   65 mV behind the outputs one tick into amplify, and their charge reached the outputs as a load
   current that outlasted the read. Fix: 3/6 um on the output side, 1/4 um on the CMFB side and
   1.2/2.4 um for the refresh switches, which now close whenever amplify is low. With the new
   amplify switch in both runs, stage1_settling at ss_cold went from 1.07 to 0.59 mV. A run that
   held the amplify-phase output common mode at the old level read 0.57 mV, so the switches'
   speed was the whole effect and the common-mode level none of it.

Gate leakage into the CMFB node at ff_hot
   Cause: 3 um NMOS on the CMFB side, at vdd in amplify, leaked about 50 pA of gate current into
   the floating CMFB node. opamp_loop's operating point stood 10.4 mV from its transient and the
   settling reference drifted 0.067 mV. Fix: 1 um NMOS there, 6.9 mV and 0.012 mV.

Refresh capacitors floating at the operating point
   Cause: with every CMFB switch open at the operating point, converter_ramp at tt and 2.5 MS/s
   stopped there ("timestep too small") once the new switches were in. Fix: the refresh switches
   close whenever amplify is low, so the refresh capacitors sit at vcm and the bias level.

Memory of the previous sample
   Cause: the same input converted after overrange inputs of opposite signs gave residues
   0.86 mV apart at ss_cold (converter_memory). The stage-2 array was not the cause, as first
   thought: with its decisions forced it holds 0.08 mV, and stage 1 without stage 2 still showed
   0.76 mV, so clearing the stage-2 bottom plates before they track was tried and dropped (below).
   In tick 0 the stage-1 bottom plates return to vcm while the top plates float, which kicks them
   up to 460 mV apart with the sign of the last code. The off preamp's input pair, its tail
   floating, then pulls one preamp output down, and at ss_cold the outputs were still 75 mV apart
   when the preamp turned on at tick 3. Coming together, they kicked the top plates 0.3 to
   0.4 mV apart through the pair's drain-gate capacitance, and 0.08 mV was left at the sampling
   instant. Fix: a 1 um PMOS, gated by preamp_en, equalises the preamp outputs while the preamp
   is off. The top plates of both histories then agree within 0.001 mV at the sampling instant,
   and converter_memory reads 0.25 mV at ss_cold, unchanged at tt (0.026 mV) and ff_hot
   (0.065 mV), where the outputs came together anyway. stage1_settling does not see this memory,
   since its fast and slowed runs carry it alike.

Stage-2 bottom plates cleared before they track
   Tried: a p-n short of each group's bottom plates while they are off the op-amp, and wider vcm
   gates, against the 28 and 50 mV that the 32-unit and 65-unit groups carried when track2 rose.
   A short of 0.2 um a unit cut the array's memory from 0.078 to 0.023 mV but its junctions on the
   op-amp's load cost 0.17 mV of settling; 0.05 um a unit gave 0.041 and 0.04 mV, and vcm gates
   twice as wide 0.056 and 0.12 mV. Since the array's memory was already under 0.15 mV, the array
   is unchanged.

Stage-1 op-amp
--------------

Telescopic gain too low
   Cause: a plain telescopic cascode gave 43 dB, because NMOS gm/gds is only 10 to 20 at 0.15 to
   0.3 V of drain voltage. Fix: gain boosting on the NMOS cascodes and a large, low-density PMOS
   side.

Boost amplifier gain
   Cause: a booster pair at L = 4 um gave only about 25 dB and L = 8 um broke the phase margin.
   Fix: a wider stacked device on top of the booster pair.

Mirror ratios with unlike fingers
   Cause: PSP current depends on finger width, and a 240 um device in 16 fingers against a
   one-finger replica was 26% off. Fix: every ratioed device uses the same finger width.

Zero-current state in the level shifters
   Cause: shifter current sources biased from the load gate had a zero-current state at ss. Fix:
   they mirror the cascode-bias diode.

Input pair drain voltage over temperature
   Cause: the input pair's drain voltage grew with temperature and left the NMOS cascode in triode
   at ff. Fix: a 0.3/0.18 um reference shifter gives a flat 0.14 to 0.16 V.

Cascode bias at ff
   Cause: the cascode-bias diode at L = 4 um put 0.29 V across the loads at ff. Fix: 1.2/1.2 um.

Auxiliary mirrors
   Cause: mirrors at L = 0.5 um from the L = 0.13 um reference collapsed the cascode bias. Fix:
   every ibias mirror uses L = 0.13 um.

Loop-bench operating point
   Cause: 1 Tohm holds on the CMFB capacitors lost to gmin and switch leakage, and the gm-cancel
   source of the common-mode loop broke the first operating point. Fix: 100 Mohm holds that
   open 1 ns into the transient, and a 1 uF / 1 Mohm high-pass on the cancel source.

Boosters slower than the main loop at ss_cold
   Cause: each booster side ran at 0.72 uA with 19 uS of pair gm, so the booster loop crossed at
   35 MHz with 47 degrees of margin, near the main loop's 21 MHz crossover in opamp_alone. The
   pole-zero doublet left a tail that opamp_loop's phase margin could not show. Fix: booster tail of
   3 fingers, self-cascode top of 8/0.3 um and mirror L of 0.5 um, whose pole had limited the
   booster's margin. The booster loops now cross at 123 to 134 MHz at speed 1 with at least
   63.9 degrees, and opamp_loop prints their margin, held by a goal of 60 degrees.

No NMOS headroom at ff_hot
   Cause: the tail current spread 92, 140 and 212 uA over ss_cold, tt and ff_hot. At ff_hot the
   input pair's Vgs was 0.348 V, which left 0.162 V across M1 against 0.183 V of Vdsat and 0.19 V
   across MC1 at zero residue, so a 300 mV residue drove the cascode into triode and the booster
   output crept for over 100 ns. opamp_alone read 7.5 mV of step error there. Fix: an input pair
   of 32/0.2 um, whose higher threshold keeps Vgs at 0.378 V at ff_hot, boosted cascodes of
   48/0.3 um for less Vdsat, and 1.5 times the tail current. stage1_settling at ff_hot went from
   9.42 to 0.17 mV (before the stage-2 switch change below), at 0.555 mW of converter power at
   tt and 10 MS/s in place of 0.442 mW.

Longer boosted cascodes
   Cause: at the crossing of ff, 85 C and 1.08 V with bcs passives, the DC gain is 61.5 dB in
   opamp_alone. Boosted cascodes of L = 0.4 um gave 62.2 dB but raised stage1_settling at ff_hot
   from 0.17 to 0.73 mV. Fix: reverted to 0.3 um; the crossing is under the next note.

Gain at the crossing of ff, 85 C and 1.08 V
   Seen: opamp_alone reads 61.5 dB at speed 1 against 62 dB, extracted, and opamp_loop 61.3 dB on
   the schematic. The operating point splits the output resistance into 0.93 Mohm on the NMOS side
   and 1.66 Mohm on the PMOS side, against 1.17 and 3.73 Mohm at ff_hot: the low supply leaves the
   unboosted PMOS cascode 0.27 V (gm/gds falls from 105 to 57), the load 0.22 V, and the booster's
   output PMOS 0.37 V (booster gain 21.5 in place of 28). Three attempts, on the schematic:

   1. Boosted cascodes of L = 0.4 um: 62.2 dB, but stage1_settling at ff_hot went from 0.17 to
      0.73 mV and opamp_loop's step error there from 0.86 to 2.0 mV. Reverted.
   2. A PMOS cascode of L = 0.75 or 1 um alone: 61.3 and 60.9 dB, because its larger Vsg takes
      room from the load. Reverted.
   3. PMOS loads of 60 fingers of 10 um in place of 24, PMOS cascodes of 30 fingers, booster
      self-cascode tops of L = 0.4 um and booster loads of two fingers: 63.6 dB in opamp_loop and
      63.8 dB in opamp_alone, with every op-amp row met at the three corners, but
      stage1_settling at ff_hot rose from 0.17 to 0.49 mV and each load grows from 240 to
      600 um2. Not taken in this round, since the op-amp would have to be redrawn and its
      extracted settling at ff_hot checked again.

   Fix: PMOS loads of 24 fingers of 20 um (gm/gds 65) and booster tops of L = 0.4 um (25 dB of
   booster loop gain at the crossing, 29 dB at tt): 62.85 dB at speed 1 and 65.70 dB at speed 0,
   extracted, while designing, with settling unchanged within 0.05 mV and the booster margin
   1.4 degrees lower. Booster tops of L = 0.5 um (63.1 dB) doubled opamp_loop's step error at
   ff_hot, and a two-finger booster mirror (63.2 dB) raised it by a third. With the new CMFB
   switches, ``signoff/crossing.toml`` reads 62.64 dB at speed 1 and 65.73 dB at speed 0 in the
   CI run at commit f1a48a0.

Sum-node load twice the plan's
   Seen: an AC run of the stage-1 array, comparator and stage-2 array in the amplify state at tt
   gives 207 fF a side on the sum node without the op-amp's input (switches and wiring 150 fF,
   comparator 56 fF), where the plan counted 96 fF with the input pair. The feedback factor is
   about 0.14, not 0.175. opamp_alone uses the measured loads.

Input switch
------------

Oxide stress in the bootstrap
   Cause: in track, M5 had its gate on track_b at 0 V and its source and body on the boosted
   node, and every NMOS with a boosted gate had its body at vss: about 1.95 V across a 1.2 V
   device at tt, 2.07 V at vin = 0.9 V and 1.32 V. Fix: the NMOS with boosted gates sit in an
   isolated p-well tied to the capacitor's bottom plate (base, at vin in track and vss in hold),
   M5's gate follows base through M15 and M16, the protect device's low node waits at vdd in
   track, and a copy of track delayed by 0.4 ns orders the edges. input_switch_stress reads
   1.20 V at tt, 1.08 V at ss_cold and 1.32 V at ff_hot, against 1.956 V for the old switch at tt.

Base below ground at the start of track
   Cause: base dipped to -0.21 V when track rose, which put 1.41 V on the devices tied to it.
   Fix: base is held at vss for 0.4 ns into track.

Protect device at the start of hold
   Cause: M7 saw 1.43 V from drain to source when hold began. Fix: gate_low is held at vdd in
   track and is released only after base has fallen.

Overshoot of the delay inverter
   Cause: a long-channel delay inverter overshot to 1.7 V. Fix: an inverter of normal length
   into a 25 fF capacitor.

Floating NAND node
   Cause: the middle node of the edge-ordering NAND floated to -0.11 V, 1.43 V across its upper
   device. Fix: the series devices swapped.

Stress over the rails at ff_hot
   Seen: at ff_hot the supply is the 1.32 V limit itself, and edge coupling and leakage keep
   logic nodes a few millivolts past the rails for more than 100 ps (1.3554 V unfiltered).
   input_switch_stress therefore takes the largest voltage held for at least 100 ps and takes a
   node within 20 mV of a rail as the rail. The unfiltered peak is printed beside it as
   stress_peak_v. The filter still reads a floating node 0.11 V below ground (1.43 V).

Supply node above the supply in the stress bench
   Cause: input_switch_stress fed the supply through 1 ohm, and at ff_hot the booster's return
   current stood the node 0.3 mV above the 1.32 V source, so the edge-ordering inverter, across
   the supply, read 1.3201 V against the 1.32 V goal in the first CI run of 2026-12-21. Fix: the bench's
   supply is ideal, since the goal is the supply's maximum; every other node is still read as
   simulated.

Kit's isolation box stops the operating point
   Cause: the kit's isolbox diode made the operating point fail in stage1_settling at ff_hot and
   in 7 of 16 mismatch samples of stage1_residue at tt. Fix: none in the circuit. The isolated
   well's junction to its deep n-well on vdd stands as a 40 fF wire-load estimate for an 8 um
   square box. The junction stays reverse biased, since base never rises above vdd, but the
   schematic does not simulate it as a junction, and the drawn switch will need the real box.

Third harmonic of the converter
   Seen: a noiseless converter run at tt read a third harmonic near -67 dBc. On
   input_switch_linearity the old switch already gives -125 dBc at tt, -104 dBc at ss_cold and
   -113 dBc at ff_hot, and the new one -134.5, -104.9 and -121.2 dBc, so the switch does not make
   it. A plain NMOS gated by track reads -23 dBc on the same bench. The cause stays open.

Measurements
------------

Settling reference not final
   Cause: stage1_settling took its final value from a clock four times slower, and at ff_hot the
   residue still moved 1.5 mV between 100 and 155 ns into amplify. Fix: the reference clock is
   sixteen times slower (700 ns of amplify), and the measurement fails when the slowed residue
   moves more than 0.12 mV over the second half of amplify. It is flat to 0.001 mV from 150 to
   700 ns.

Reference losing charge before amplify
   Cause: slowing every phase sixteen times also stretched the top plates' float before amplify
   from 31 to 500 ns, and at ff_hot the off top-plate short leaked enough to take 0.83 mV from the
   290 mV reference, most of the 0.79 mV that stage1_settling read there. The drift check saw
   only the second half of amplify. Fix: the clock is slowed only from the middle of tick 8 to the
   middle of tick 15, so every other phase runs as at speed, and the drift check reads the
   residue before every clock edge from 100 ns after amplify closes to the read. The reference
   then moves by 0.025 mV at ff_hot when amplify is slowed 32 times in place of 16
   (settling_reference).

Stage-2 search tied off in the settling bench
   Cause: stage1_settling tied the stage-2 SAR inputs to vcm, so the array never carried the
   reference steps of a real search into the next amplify phase. Fix: the stage-2 comparator is
   in the bench and the logic runs its search as in the converter.

Clock-edge kicks in the drift check
   Cause: taking the lowest and highest residue over the whole stretched phase caught the kicks
   of the clock edges inside it, 0.08 mV at tt against 0.003 mV of real drift. Fix: the residue
   is read 0.5 ns before each edge.

One warm-up conversion
   Cause: with one warm-up conversion the first measured conversion of the new settling bench read
   2.26 mV of error at ss_cold against 1.62 mV with two. Fix: two warm-up conversions.

Vectors lost after a second analysis
   Cause: vectors first made with let between reset and the second tran did not exist after it,
   so the first slowed reads found nothing. Fix: the bench makes them before the first analysis.

Start-up in the memory decks
   Cause: with two warm-up conversions and only the CMFB node set at the start, the op-amp's
   output common mode at tt was still 17 mV off at the first read, and the first pair of
   converter_memory read 0.26 mV against 0.02 mV for the second. Fix: the memory decks set the
   outputs and sum nodes to vcm at the start and run four warm-up conversions; the pairs then
   agree within 0.01 mV.

Memory bench through an ideal source
   Cause: the first memory deck passed the comparator's decision to the logic through a
   behavioural source in both of its modes, an ideal element between the IP's blocks. Fix: two
   decks, converter_memory with the converter as built and stage2_memory with a bench source
   of real edges in place of the stage-2 comparator.

Flat loop at ss_cold
   Cause: the old amplify switch's zero near 67 MHz, with its pole 2.6 times higher, kept the
   loop within 1.5 dB of unity from 59 to 188 MHz at ss_cold, and opamp_loop read 140.9 degrees at
   an 89.8 MHz crossover, twice that of tt, from a crossing that was not the loop's. Fix:
   measure.loop takes the crossover and margin from the loop table and fails the run when the
   loop crosses unity more than once or stays within 3 dB of unity over more than 1.5 octaves.
   The old design reads 3.04 octaves there. A limit of one octave, as first set, failed even a
   one-pole loop on rounding (0.997 octave) and every ss_cold loop with the stage-2 array's
   switches on the output, 1.03 octaves with an ideal amplify switch; 1.5 octaves asks for a fall
   of 4 dB an octave on average through the band. The new design reads 1.29 octaves at ss_cold and
   39.7 MHz, below the 40.8 MHz of tt.

Loop bench without the comparator
   Cause: the stage-1 comparator, 56 fF a side behind the amplify switches, was left off the top
   plates, and the crossover at tt read 43.8 MHz against 39.1 MHz with it. Fix: the comparator
   sits on the top plates, its preamp on as in amplify.

Hold switches open at the operating point
   Cause: after a transient an ngspice switch enters the next operating point in its last, open
   state, and opamp_alone on the schematic at ss_cold, speed 0 fell back to a transient operating
   point with the sum nodes at 0.46 V. Fix: the holds of the loop benches start closed.

Bootstrap capacitor at the loop's operating point
   Cause: the amplify switches' bootstrap capacitor holds no charge at an operating point, so the
   AC analyses of opamp_loop and the model's amplifier deck ran with the switches open: opamp_loop
   read a 291 MHz crossover at ss_cold. Fix: a hold on the capacitor, closed at every operating
   point and set to its voltage at the end of the transient. In the model's deck the other holds
   keep their old form, since closing them all stopped its operating point at ss_cold.

Stress of a capacitor charged to vdd
   Cause: the amplify switches' bootstrap capacitor sits at vdd between amplify phases, and its
   well node dips 32 mV below vss at the turn-on, so the stress measurement, which took a node
   at a rail only where it never went further than 20 mV beyond it, read 1.3201 V at ff_hot from
   0.1 mV of leakage offsets. Fix: the measurement takes a node at the rail point by point
   wherever it lies within 20 mV beyond it; excursions further out count in full as before. The
   array then reads 1.32 V at ff_hot.

Stage-2 kick in the settling read
   Cause: the stage-2 sampling edge kicks the op-amp output by 0.7 to 1.2 mV within 0.1 ns, and
   the first version of the drift check failed on that kick alone (0.524 mV). Fix: residues are
   read 0.5 ns before the stage-2 edge.

Operating point of the comparator-in-stage search
   Cause: with the extracted op-amp and the top-plate shorts, the operating point of the search's
   first step at tt, whose history conversion sat at -vin = 0 mV, failed. Fix tried: the history
   conversion lies 5 mV further out than -vin, never at zero. The tt run still fails
   its operating point in three of sixteen steps, at inputs such as -0.16 mV, and gives no figure.
   A scratch copy of such a step converges at reltol 1e-3, with rshunt at 1e11 or with five times
   the Newton iterations, but a tt run with five times the iterations then failed at its first
   step, so the failure moves from input to input rather than going away, and no option was
   taken. Open, since ss_cold, ff_hot and the ten ss_cold samples carry the result; the op-amp's
   nodes read NaN where it fails.

Ramp fit blind to gain
   Cause: measure.linefit fitted slope and offset freely, so codes all 0, all 512, inverted or
   at half gain gave 0 LSB. Fix: it also prints the gain in codes per LSB and the offset, held by
   goals of 0.95 to 1.05 and 16 LSB, and codes that do not rise give no figure.

Measurement tests that could not fail
   Cause: the line-fit tests never tested a negative deviation and their two orders gave the same
   points, the start-up tests used monotonic traces only, the residue reads were checked only by
   count, and the run-time table called wall time CPU time. Fix: a negative deviation and unequal
   deviations in both orders; settle_time([0, 1, 2, 3, 4], [0, 0.97, 0.5, 1, 1], 1, 0.05) is 3;
   read levels are checked against the programmed ones and the stage-1 decks stop when a sampling
   instant does not advance; the table says wall minutes.

Layout
------

Clock coupling in the first op-amp drawing
   Cause: long parallel tracks and spines coupled resetb 10.5 fF onto gnb, amplifyb 8.5 fF onto
   xa and xsr 16 fF onto gna, which gave 14.6 mV of offset at zero residue and 12.9 mV of step
   error in opamp_alone at tt, extracted. Fix: the switch rows moved to the top beside the
   capacitors, clock spines behind the supply spines, spines only for nets that leave a row, and
   the rows right-aligned. The offset fell to 14 uV and the step error to 0.52 mV.

Generated cells with one name for two sizes
   Cause: the kit's generator names a cell by a short hash, and an nmos of w 4 nf 2 and one of
   w 8 nf 1 at l 0.3 got the same name, so the second size was drawn into the first cell: 809
   Magic DRC errors and 54 against 33 nmos in LVS. Fix: one generated cell for each size, renamed
   to a name that spells the size.

Latch-up distance in 20 um PMOS rows
   Cause: with load fingers of 20 um, P+ active lay more than 20 um from an n-well tie at three
   places (LU.a). Fix: a second tap strip above each PMOS row taller than 10 um, with the well
   0.6 um past it.

Latch-up spacing
   Cause: a 16 um booster row had N+ active more than 20 um from a substrate tap (LU.b). Fix: a
   second tap strip above the tall n rows.

MIM capacitor rules
   Cause: via4 under the bottom plate (MIM.i), TopMetal1 narrower than 1.64 um (TM1.a) and the
   TopVia1 enclosure. Fix: a metal5 tab outside the plate, straps and islands of 1.8 um.

Resistor terminal vias
   Cause: the rppd terminal already carries a generated via, and a second via1 over it is
   refused; a metal3 pad under a stacked via was below the minimum area. Fix: no second via, and
   larger pads.

Common-mode loop probe on the extracted op-amp
   Cause: opamp_loop cancelled the controlled tail's transconductance with a source set from
   the device's gm, read as a probe of MTC, which the extracted netlist does not have, since its
   devices are renumbered and MTC is 21 fingers. Fix: the common-mode loop gain comes from
   Blackman's formula at the CMFB node, with the tail node held at AC ground to open the loop.
   At tt and speed 1 on the schematic it reads 99.9 degrees at 71 MHz against 100.0 degrees at
   75 MHz by the old method, and 100.2 degrees extracted.

Drawn cells still simulated from their schematics
   Cause: the configuration's library names every cell's xschem netlist, and a cell's own
   ``netlist`` wins over its ``layout``, so the first runs with layout keys still included the
   schematics; opamp_alone at the crossing ran in 10 s and read the same gain as the schematic.
   Fix: the drawn cells set ``netlist = ""``; the same run then takes 33 s on the extracted
   netlists.

Comparators
-----------

Decision time at ss_cold
   Seen: the logic's constraints give each comparator 2.2 ns from its clock gate to its output
   at the logic, of which the routed logic takes 0.19 ns to its clock port at the slow Liberty.
   The recorded comparator_delay run, with each output loaded by 13 fF of wire and the
   sg13g2_buf_1 that the flow puts at the logic's input, reads 1.12 ns for the stage-1
   comparator and 1.16 ns for the StrongARM at 1 mV and ss_cold, 0.56 and 0.69 ns at tt. The
   StrongARM still decides 10 uV within 1.43 ns. The stage-1 comparator keeps its previous
   decision for 0.1 mV after 50 mV of the other sign, because its preamp carries more than that
   across the half tick; the redundancy takes such an error. No change was needed.

Wrong 1 mV decisions at tt and ff_hot
   Cause: a NAND output latch driven straight from the latch nodes loaded them unequally with its
   state. Fix: inverters between, and a NOR output latch.

Preamp tail low at the first decision
   Cause: with the enable switch in the mirror's source, turning the preamp on pulled the ibias
   node down 130 mV for about 10 ns. Fix: the switch sits above the mirror.

Slow preamp recovery at ss_cold
   Cause: loads at L = 0.4 um, chosen against mismatch, recovered too slowly after a 300 mV step.
   Fix: L = 0.3 um.

Stage-2 offset
   Cause: minimum-size regenerating devices gave 6.2 mV of offset sigma. Fix: larger regenerating
   devices and input pair, 3.8 mV.

Logic
-----

Co-simulation outputs wider than 32 bits
   Cause: the d_cosim shim of vlnggen handles at most 32 bits a vector, and the logic has 41
   outputs. Fix: two output vectors, and the cosim target checks their compiled order.

Bracketed node names in XSPICE
   Cause: an XSPICE port list reads dout[9] as a vector. Fix: each result bridge reaches its pin
   through a short rppd.

Outputs at the operating point
   Cause: the compiled model sees no edge while reset_n starts low, so its outputs are low until
   the first clock edge and only then idle. Fix: none in the logic; the benches start with the
   rshunt above, and Icarus is unaffected.

Gated clocks untimed
   Cause: latch1 and clk2 were the clock ANDed with a falling-edge enable. The timer infers a
   gating check only where a gated clock reaches a register, and these reach ports, so no check
   held the enable against the clock. Fix: the kit's integrated clock gate in synthesis, whose own
   Liberty checks time the enable (2.27 ns of setup and 3.28 ns of hold slack at worst).

Comparator input budget
   Cause: with 2.2 ns of the 3.125 ns half tick given to the comparator, its buffer and the wire,
   setup at the slow corner was -0.054 ns on the path from cmp2 to the stage-2 SAR registers,
   since synthesis left four gates after cmp2 (0.75 ns at slow) and the flow's repair stalled at
   -0.03 ns. Synthesis folded a select written in the RTL back into gates. Fix: cmp1 and cmp2
   drive the select of a kit multiplexer (sg13g2_mux2_1) in front of each SAR register, and the
   budget is 2.2 ns again, with 0.06 ns of setup slack left at slow.

Logic power twice its share
   Cause: all 68 registers were clocked on every tick of 160 MHz, about 10 uW each in the flow's
   report, and the clock tree added 0.30 mW, so the routed logic took 1.036 mW at 10 MS/s and
   0.258 mW at 2.5 MS/s against goals of 0.5 and 0.2 mW. Smaller clock buffers saved 4.5%, and
   gating the SAR, code and output registers behind four of the kit's gates reached 0.570 mW.
   Fix: every register sits behind one of twelve kit clock gates and is clocked only in its own
   ticks, the tick counter counts in Gray code, five phase registers are decoded from the others,
   and the clock tree is built on the root alone with sg13g2_buf_2. The logic takes 0.327 mW at
   10 MS/s and 0.082 mW at 2.5 MS/s, with 63 registers in place of 68.

Clock tree on every gated net
   Cause: the first gated logic took 0.441 mW with 0.0008 ns of setup slack, because the tree
   builder put three buffers on every gated net and seven delay buffers, and built a second tree
   for the one register left on the ungated clock. Fix: the Gray counter leaves only gates on the
   root, and the tree is built there alone. The stage-2 gate is split in halves so that no gated
   net exceeds the Liberty fanout of 8, and the tree's buffer goes into the flow's tree arguments,
   since the flow ignores its buffer list once those are set.

Gates shut in reset
   Cause: with the falling-edge gates shut in reset, a reset_n that starts low left their enables
   unknown at the first edge in Icarus, and gating_tb counted one latch1 and one clk2 pulse too
   many. Fix: the gates stay open until the first rising edge after reset.

Activity from the RTL
   Cause: a VCD of the RTL annotated only the 46 ports of 1463 pins of the routed netlist, since
   the RTL's names do not match the netlist's pins. Fix: the converter stimulus runs on the routed
   netlist in Icarus, and the bench fails when a pin is left without activity.

Kit cell models in Icarus
   Cause: Icarus cannot parse the timing blocks of the kit's cell models. Fix: a run-time copy
   without them (tools/cell_models.py).

First conversion at 2.5 MS/s
   Cause: with the synchroniser reset to the fast mode, a converter started at 2.5 MS/s applies
   the slow mode at the boundary after conversion 0, and blanks 16 conversions from there.
   Fix: none needed. converter_ramp at 2.5 MS/s takes the 16 valid conversions 17 to 32, whose
   codes are all exact, with 0.1562 mW against 0.156 mW before.

Error model
-----------

Floating bottom plates in the step deck
   Cause: the model's amplifier deck read +0.49 V for a residue step of +0.30 V at tt (extracted
   op-amp and bias, as in every model bench), because
   the bottom plates floated during track and kept the charge of the step before. Fix: the input
   switches drive them at zero input.

Noise read as 23.8 mV
   Cause: the square root was taken of onoise_total, which ngspice already gives as an rms value.
   Fix: the value is used as it is.

Amplifier deck too slow
   Cause: 109 s for each speed at tt. Fix: the steps run from the first operating point, the hold
   voltages come from the end of that run, at reltol 1e-3 with trapezoidal integration. It takes
   41.5 s, and the residues moved by 3 uV or less.

Stage-1 code read as a redirect
   Cause: ngspice read ``8 * (bit3 > half_vdd)`` in the agreement deck as an output redirect, so
   the deck had no stage-1 code. Fix: the comparison is written with ``gt``.

Model blind to a mis-sized unit
   Cause: the first parameter set held one unit size for each array, so a unit drawn at the
   wrong size moved no figure. Fix: each capacitor group is read from the netlist unit by unit.

DNL ramp short of the end codes at ss_cold
   Cause: with offsets the ramp reached neither code 0 nor 1023. Fix: it spans 540 LSB each way.

Sine compared at the wrong instants
   Cause: the first comparison of a transistor sine with the model read the input in the middle
   of tick 3, and then at the opening of the top plates, while the bottom plates lag the input by
   the tracking time constant (0.18 ns at tt, 1.12 ns at ss_cold, extracted op-amp and bias in
   the recorded sine runs). At ss_cold 56 of 64 codes
   then differed from the model's, by up to 5 codes, with the same SNDR. Fix: the comparison takes
   the held input at the phase of the codes' own sine and fits nothing else, and 5 codes differ, by
   one code each.

Residue read in the sine deck
   Cause: ``meas tran ... find v(a, b)`` is not accepted by ngspice's measure, so the residue
   table of the first sine runs held no figure. Fix: the read was removed, since the comparison
   needs only the codes.

Supply current of the kit's transistors
   Cause: ``.option savecurrents`` gives no current for the kit's transistors, and a meter placed
   by ``.probe`` reaches top-level instances only. Fix: the power split reads each transistor's
   terminal currents from the model's own outputs, which are given as for an NMOS and swap source
   and drain while the drain sits on the source side (flag sdint), so the reader flips PMOS signs
   and follows the flag. The blocks then add up to the supply within 3e-6.

Open items
----------

Converter memory left at ss_cold
   Seen: converter_memory reads 0.25 mV at ss_cold with the preamp equaliser, against 0.3 mV for
   its row. About 0.1 mV is the refresh capacitors, which still hold 6 and 19 mV of differential
   charge on their output and bias sides at the end of reset: a scratch run with their switches
   four times wider read 0.14 mV. About 0.08 mV is the stage-2 array, which joins the outputs at
   tick 8 with its last code still set. Not changed further.

Amplify-phase output common mode
   Seen: the output common mode in amplify is 603 mV at ss_cold, 614 mV at tt and 621 mV at ff_hot
   in opamp_loop, so it is not centred on vcm at tt and ff_hot, and after the top plates join it
   settles in 6 to 8 ns, which the common-mode loop sets, whatever the CMFB switches: with ideal
   switches it took as long. The refresh capacitors themselves settle within a tick. The net
   PMOS overlap of the CMFB-side switches couples the amplify edge into the CMFB node and sets the
   level: 580 mV at ss_cold with 1.5/1.5 um, 605 mV with 1/4 um, 625 mV with 0.3/6 um. A run that
   held the level moved the settling error by 0.02 mV, so the level was left where 1/4 um puts
   it.

Op-amp input offset over the plan's target
   Seen: ``make offsets`` reads an input offset sigma of 2.58 mV over 200 samples at ss_cold on
   the extracted op-amp, against the plan's 1.5 mV for the pair. The 32/0.2 um input devices,
   chosen for room at ff_hot, give 1.5 mV of threshold sigma each. A pair of the target would need
   about three times the gate area, with the sum node's load and the settling that comes with it.
   Not changed: with the comparators' 200-sample sigmas the residue carries 19.8 mV of sigma
   against the plan's 25 mV.

Step error of the loop bench
   Seen: opamp_loop prints step_error_mv against the same residue at a clock four times slower,
   the reference that stage1_settling gave up (see Settling reference not final). At ff_hot it
   reads 1.98 mV extracted with the comparator on the top plates, where stage1_settling, with its
   final reference, reads 0.036 mV. The figure is printed for the crossover's context, and no row
   or goal holds it.

Converter bench at reltol 1e-3
   Cause: to cut the bench's time by 40%, it once ran at reltol 1e-3; ngspice then stopped with
   "timestep too small" at 8.68 us at tt and 2.5 MS/s and at 2.86 us at ss_cold. Fix: the bench
   runs at the sign-off's 1e-4, where both runs finish.
