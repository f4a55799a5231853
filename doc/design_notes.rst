Design notes
============

Each design failure met while building the converter, with its cause and the fix taken. Every
figure here is from the schematic netlists. Figures under the blocks and under Integration come
from runs made while designing, with `signoff sim` on the project's benches or with scratch
ngspice decks of the same cells, at the corner that each note names. Figures under Open items
come from the sign-off run of `.ci/run` on a clean clone on 2026-12-20, and the loop crossovers
there from `signoff sim opamp_loop` on the same netlists.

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

Comparators
-----------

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

Open items
----------

Residue settling at ss_cold and ff_hot
   Seen: in the CI run, stage1_settling reads 9.47 mV at ss_cold and 9.42 mV at ff_hot against
   1.2 mV, and 0.82 mV at tt. The widened amplify and top-plate switches added sum-node capacitance, and the
   loop's crossover fell to 28 MHz at tt and 37 MHz at ss_cold. At ff_hot the 290 mV residues of the
   +-635 mV inputs push the NMOS cascode towards triode. Not fixed yet; the row is pending.

Converter ramp at ss_cold
   Seen: in the CI run, converter_ramp at ss_cold reads 2.18 LSB against 1.5. Codes with large residues land up
   to 2 LSB short, about 6% of the residue, which is the op-amp's unfinished settling above. Not
   fixed yet; the row is pending with this figure.

Converter bench at reltol 1e-3
   Cause: to cut the bench's time by 40%, it once ran at reltol 1e-3; ngspice then stopped with
   "timestep too small" at 8.68 us at tt and 2.5 MS/s and at 2.86 us at ss_cold. Fix: the bench
   runs at the sign-off's 1e-4, where both runs finish.
