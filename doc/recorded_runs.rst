Recorded runs
=============

These runs are too long or too broad for CI. Each is a make target that runs ``signoff sim`` on a
configuration in ``records/``, which holds the same corners as the sign-off and the crossings of
the specification's ranges. A run is recorded here with the design state that it simulated and
whether the op-amp and bias were schematic or extracted. A run that was not made, or was stopped,
says so. The earlier design is the converter before the bootstrapped amplify switches, the
op-amp's 20 um loads, booster tops and CMFB switches, the preamp equaliser and the reset drivers.
The power split and the DC gain at ff_hot_low come from the current design.

Crossings
---------

``make crossings`` runs each block's shortest bench once at four crossings that the sign-off
corners do not reach: ss at -20 C and 1.32 V with wcs passives (ss_cold_high), ff at 85 C and
1.08 V with bcs passives (ff_hot_low), and at 27 C and 1.2 V ff devices with wcs passives (ff_wcs)
and ss devices with bcs passives (ss_bcs). The comparator, StrongARM and bias figures come from
the schematic netlists after the op-amp redesign and the input-switch repair. The op-amp figures
come from opamp_alone at speed 1 on the extracted op-amp and bias of the earlier design: its DC
gain, its phase margin in the feedback network and its error 7 ticks after a 300 mV residue step.
The DC gain at ff_hot_low is the current design's, from ``signoff/crossing.toml`` in the CI run at
commit f1a48a0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stage-1 comparator offset sigma, 30 samples
     - StrongARM offset sigma, 30 samples
     - Bias start-up, worse speed
     - Bias current after start, speed 0
     - Op-amp DC gain
     - Op-amp phase margin
     - Op-amp step error
   * - ss_cold_high
     - 2.81 mV
     - 4.49 mV
     - 0.20 us
     - 2.23 uA
     - 73.1 dB
     - 91.5 deg
     - 0.025 mV
   * - ff_hot_low
     - 3.21 mV
     - 6.74 mV
     - 0.12 us
     - 4.04 uA
     - 62.64 dB
     - 91.8 deg
     - 0.009 mV
   * - ff_wcs
     - 3.12 mV
     - 5.54 mV
     - 0.04 us
     - 2.74 uA
     - 68.1 dB
     - 90.8 deg
     - 0.021 mV
   * - ss_bcs
     - 2.79 mV
     - 5.00 mV
     - 0.24 us
     - 3.23 uA
     - 69.2 dB
     - 91.9 deg
     - 0.006 mV

Every block works at every crossing, and every figure holds its row (offset sigma at most 10 mV,
the plan's 8 mV for the StrongARM, start-up within 5 us, at least 1 uA, 62 dB of gain). The
earlier design read 61.5 dB of DC gain at ff_hot_low and speed 1, where the low supply left the
unboosted PMOS cascode and load and the boosters' output device with little drain voltage. That
case is the one row of ``signoff/crossing.toml`` on opamp_alone, extracted, and the current
design's 20 um loads and longer booster tops give the gain in the table there, and 65.73 dB at
speed 0. The design notes record the attempts at it.

Speed toggle
------------

``make speed-toggle`` converts a DC input in the middle of code 617 with the whole converter at
ss_cold while speed falls from 10 to 2.5 MS/s and rises again. The clock slows before speed falls
and speeds up after speed rises, as the ports require. ``measure.speed_toggle`` reads speed, valid
and the code just before each sampling instant.

.. list-table::
   :header-rows: 1

   * - Design state
     - Speed phases
     - Blanked conversions, fewest in a phase
     - Conversions from a speed change until valid returns, longest
     - Valid conversions at the end of a phase, fewest
     - Valid codes other than 617
   * - first landing, schematic
     - 3
     - 16
     - 18
     - 6
     - none
   * - redesigned op-amp and input switch, schematic op-amp, before the top-plate shorts
     - 3
     - 16
     - 18
     - 6
     - none
   * - earlier design, extracted op-amp and bias, both top-plate shorts
     - 3
     - 16
     - 18
     - 6
     - none

valid falls within two conversions of each change of the speed pin, which the logic synchronises
and applies at the next conversion boundary, stays low for 16 conversions and then stays high.
Every valid code is 617 in all three runs.

Inputs 3 mV from the fourth-decision thresholds
-----------------------------------------------

``make fourth-decision`` runs stage1_residue with its 16 levels 3 mV from the thresholds of the
fourth stage-1 decision (odd multiples of 75 mV) in place of 30 mV. A right decision leaves a
residue of 4 (37.5 - 3) = 138 mV and a wrong one 162 mV. The run used the earlier design, with the
extracted op-amp and bias and both top-plate shorts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest residue
     - Smallest residue magnitude
     - Wrong decisions
   * - tt
     - 141.4 mV
     - 140.5 mV
     - 0 of 16
   * - ss_cold
     - 137.5 mV
     - 136.2 mV
     - 0 of 16
   * - ff_hot
     - 139.5 mV
     - 138.3 mV
     - 0 of 16

The fourth latch decides right with 3 mV of input at every corner, so the preamp, on until the
end of tick 15, leaves the fourth decision clear of the edge that joins the top plates to the
op-amp. The residue magnitudes lie from 1.8 mV below to 3.4 mV above the ideal 138 mV, far from
the 24 mV between a right and a wrong decision.

Comparator threshold in the stage
---------------------------------

``make comparator-in-stage`` finds, by binary searches of eight steps over 40 mV, the input at
which the first stage-1 decision flips (near 0 mV) and the input at which the fourth flips (near
75 mV, after up, down and down), on the real array with floating top plates and the logic, after a
conversion of the opposite sign. The thresholds are referred to the converter's input, so the
comparator's own offset appears divided by the array's attenuation of about 0.92. The run used the
earlier design, with the extracted op-amp and bias and both top-plate shorts.

.. list-table::
   :header-rows: 1

   * - Run
     - First decision, against 0 mV
     - Fourth decision, against 75 mV
   * - nominal, ss_cold
     - +0.08 mV
     - +0.08 mV
   * - nominal, ff_hot
     - -0.08 mV
     - -0.08 mV
   * - ss_cold, samples 1 to 10
     - -0.23, 1.80, 1.80, -10.23, -4.45, 0.86, 7.27, 1.95, 3.83, 2.89 mV
     - -0.23, 1.80, 1.64, -8.83, -3.83, 1.48, 6.95, 2.58, 3.52, 2.89 mV
   * - ss_cold, sigma of 10 samples
     - 4.81 mV
     - 4.35 mV

The nominal run at tt gave no figure: the operating point failed in three of its sixteen search
steps (at an input of -0.16 mV, for one), which voids the run. A scratch copy of that step
converges at reltol 1e-3 and decides the right way; the bench was not changed for it.

Without mismatch both thresholds sit within the search's resolution of 0.08 mV, so kickback and
the history of the previous conversion shift no threshold by more than that. With mismatch the
fourth decision's threshold stays within 1.41 mV of the first's in each sample. The first
threshold's sigma, 4.81 mV over ten samples, is larger than the comparator_offset bench's
2.87 mV over 200 samples referred to the input (3.12 mV): about 3.7 mV in quadrature would come from
what the bench leaves out, the array, its switches and the top-plate shorts. With it the
residue carries 24.6 mV of sigma against the plan's 25 mV (see below). Ten samples give the
sigma to within about a quarter, and the draw cannot be compared sample by sample with the
bench's, since the two decks hold different devices.

Offsets over 200 samples
------------------------

``make offsets`` runs comparator_offset, stage2_offset and opamp_alone over 200 fixed-seed samples
at ss_cold, with the schematic comparators and the extracted op-amp and bias of the earlier design,
and gives the sigmas that the error model will use. The op-amp's input offset is read in its
feedback network at zero residue, at speed 1.

.. list-table::
   :header-rows: 1

   * - Offset
     - Sigma
     - Range over 200 samples
     - Plan's design target
     - At the residue
   * - stage-1 comparator
     - 2.87 mV
     - -7.06 to +9.11 mV
     - 5 mV
     - 12.5 mV (times 4, divided by 0.92)
   * - op-amp input
     - 2.58 mV
     - -7.88 to +6.48 mV
     - 1.5 mV
     - 14.7 mV (times 5.7)
   * - stage-2 StrongARM
     - 4.43 mV
     - -14.17 to +13.45 mV
     - 8 mV
     - 4.4 mV

The op-amp misses the plan's target for its pair, since the input pair of 32/0.2 um that gives it
room at ff_hot has 6.4 um2 a device, 1.5 mV of threshold sigma each by the kit's matching
parameter. Together the three give 19.8 mV of sigma at the residue against the plan's 25 mV, so
the 115 mV of redundancy left after settling and noise still covers 5.8 sigma. With the stage-1
threshold's 4.81 mV from the comparator-in-stage run in place of the bench's, the sum is 24.6 mV
and the cover 4.7 sigma. The target is the
plan's and no row holds it; residue_range over its 16 samples holds the decisions that the
redundancy must absorb.

Supply power by block
---------------------

``make power-split`` runs converter_ramp's input, timing and start values with the whole converter
at tt at both speeds, and averages each block's current from vdd over the same 16 conversions
after the blanking. ``measure.power_split`` finds every element with a terminal on the supply
node in ngspice's flattened listing and assigns it to its block by instance path, and the run
fails when the blocks' sum is more than 1% from the supply power. The run used the current design
with the extracted op-amp and bias, at commit f1a48a0.

.. list-table::
   :header-rows: 1

   * - Block
     - 10 MS/s
     - 2.5 MS/s
     - Plan
   * - stage1_opamp, with its CMFB and cascode bias
     - 311.2 uW
     - 79.9 uW
     - 200 / 55 uW
   * - stage1_comparator
     - 170.2 uW
     - 46.1 uW
     - 65 / 17 uW
   * - bias, with the currents it sources into the op-amp and preamp
     - 42.3 uW
     - 21.1 uW
     - 30 / 30 uW
   * - output buffers of the logic (30 sg13g2_buf_4 and 3 sg13g2_nand2b_1)
     - 17.3 uW
     - 4.3 uW
     -
   * - stage1_dac switch drivers
     - 9.7 uW
     - 2.4 uW
     -
   * - stage2_comparator
     - 5.6 uW
     - 1.4 uW
     -
   * - stage2_dac
     - 4.0 uW
     - 1.0 uW
     -
   * - input switches, both sides
     - 3.5 uW
     - 0.9 uW
     -
   * - sum of the blocks
     - 563.74 uW
     - 157.12 uW
     - 350 / 120 uW
   * - supply power of the same run
     - 563.74 uW
     - 157.12 uW
     -

The sum meets the supply power within 0.00002% at 10 MS/s and 0.0003% at 2.5 MS/s, and the
totals are converter_ramp's 0.564 and 0.157 mW. The op-amp and the stage-1 comparator take more
than the plan gave them, the op-amp for its 1.5 times larger tail and its boosters, the
comparator for its preamp. The bench references deliver 2.15 uW at 10 MS/s and 0.52 uW at
2.5 MS/s together, which is not supply power. At 10 MS/s the converter draws 1.86 uA from vrefp,
-1.90 uA from vrefn and 1.75 uA from vcm on average. Each speed took about 23 minutes on one
core.

Sine through the converter
--------------------------

``make sine`` converts a coherent sine of 1.094 MHz (7 cycles in 64 conversions) at -0.3 dBFS
with the whole converter at 10 MS/s, at tt and at ss_cold, and compares the 64 valid codes with
the model's for the same inputs without noise or mismatch, on the parameters of that corner's
model_sndr run in the CI run at commit 2304774. The deck records the input at the instant the
driven sample1 crosses half the supply, 0.28 ns (tt) and 0.32 ns (ss_cold) after the middle of
tick 3. The held input lags that instant by the tracking time constant of the source and the
input switches, so ``model.compare`` takes the input held as the source's sine at the phase of
the codes' own sine, and fits nothing else. The runs used the earlier design with the extracted
op-amp and bias and the gated logic. Their deck also read the residues, which failed on a syntax
error and left no figure; that read was removed and the codes come from the same lines.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held input's lag
     - Transistors SNDR / HD3
     - Model SNDR / HD3
     - Ideal quantizer SNDR / HD3
     - Codes different from the model's
   * - tt
     - 0.18 ns
     - 61.48 dB / -76.3 dBc
     - 60.99 dB / -73.2 dBc
     - 61.49 dB / -75.6 dBc
     - 4 of 64, by one code
   * - ss_cold
     - 1.12 ns
     - 60.36 dB / -72.9 dBc
     - 60.21 dB / -75.1 dBc
     - 62.42 dB / -72.3 dBc
     - 5 of 64, by one code

At tt the transistors convert as an ideal quantizer does (0.01 dB apart). At ss_cold they lose
2.1 dB against it, and the model loses 2.2 dB: the residue falls about 1% short of its span at the
stage-2 sampling instant (incomplete settling and finite gain, the model's settling term), which
leaves missing codes at the stage-1 code edges. The input switch is not the source (its third
harmonic is -106 dBc at ss_cold), nor are the references. The harmonics of a 64-sample record are
set mostly by the quantization pattern, which moves with the instants: the ideal quantizer's
third harmonic reads -71.4 to -79.2 dBc over the instants tried here, and its SNDR 61.5 to 62.4 dB.
A record of this length therefore tells model and transistors apart by their codes, not by their
harmonics. Each run took about 33 minutes on one core.
