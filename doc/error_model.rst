Error model
===========

The error model is the Python package ``model``. It converts one input at a time the way the
circuit does: stage 1 samples the input on its array, makes four SAR decisions on the array's top
plates and amplifies the residue, stage 2 makes seven decisions on the residue, and the logic
adds the codes. Every error term has its own parameter, and the parameters of a corner come from
block runs at that corner. The model's rows, ``sndr_10msps`` and the stretch rows ``dnl`` and
``sndr_2p5msps``, are judged on its figures, and ``model_agreement`` compares its stage-1 residue
with the transistors'.

Signal path
-----------

Voltages are differential, and plate voltages are taken from vcm. For one side with input
u = +-vin/2, sampling capacitance Cs (the 16 units of the side) and top-plate parasitic Cp_top,
the top plate holds after sampling

.. code-block:: text

   (Cs + Cp_top) vt = sum_g Cg b_g - Cs u

where b_g is the bottom-plate level of group g (vrefp - vcm or vrefn - vcm for a group moved up
or down, 0 at vcm). The comparator decides on vt_n - vt_p plus its offset and noise, so its
offset reaches the input divided by the array's attenuation Cs / (Cs + Cp_top). In amplify the
op-amp returns the top plates to where reset left the sum nodes, and the residue is

.. code-block:: text

   r = g (r_p - r_n) + (Cs + Cp_top + Cf) / Cf vos + e(r)
   r_side = (Cs u - sum_g Cg b_g) / Cf
   g = 1 / (1 + 1 / (A beta)),    beta = Cf / (Cs + Cp_top + Cf + Cp_sum)
   e(r) = e0 + e1 r + e2 r^2 + e3 r^3

with the op-amp's DC gain A, its input offset vos and the settling error e at the stage-2
sampling instant. Stage 2 samples r on its 128 units, switches its groups of 32 down to 1 unit
and keeps 65 units at vcm, and decides the same way on its own top plates. The output is
``64 D1 + D2 - 32`` clipped to 0 and 1023, as the logic forms it.

Every capacitor group of both arrays is read from the netlist of stage1_dac and stage2_dac, unit
by unit, so a unit of another size counts at its own value. A unit's capacitance is the kit's
cmim_core model: area times cap_carea of the corner's section of cornerCAP.lib, plus 40 aF/um of
edge, with its temperature coefficients. The IHP SG13G2 Process Specification, section Process
Control Parameters, MIM Capacitor, gives 1.5 fF/um2 (1.35 to 1.65), 40 aF/um of perimeter and
a voltage coefficient of -26 ppm/V, and leaves the matching coefficient blank. The mismatch
therefore follows the kit's mismatch library: 1% divided by the square root of the unit's area
in um2, which is 0.22% for a stage-1 unit of 4.5 um and 0.8% for a stage-2 unit of 1.25 um. The
voltage coefficient moves a unit by 8 ppm over the 0.3 V that a plate moves and is left out.

Each converter draws its mismatch (every group, both feedback capacitors and the three offsets)
from a fixed seed when it is built. Noise draws come from the same generator, and ``noise=False``
turns them off. Noise is an estimate, because ngspice devices are silent in transient: the
stage-1 sample carries sqrt(2 kT / Cs), the residue carries the rms noise that a .noise analysis
of the amplify phase gives across the stage-2 array, and each stage-1 decision carries the
preamp's noise from a .noise analysis, referred to its input.

Parameters
----------

A parameter file is TOML, one section a block. ``model.parameters.load`` fails with the file and
the key when an entry is missing, is not a number or lies outside its physical range, and
``model.parameters.nominal`` gives the design values without a simulation.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Source in the benches
   * - stage1.groups_p, groups_n
     - groups of 8, 4, 2, 1 units and the fixed unit, per side (F)
     - stage1_dac netlist and the kit's cap_cmim model
   * - stage1.sigma_p, sigma_n
     - mismatch sigma of each group (F)
     - unit areas and the kit's mismatch library
   * - stage1.feedback_p, feedback_n and their sigmas
     - Cf per side (F)
     - stage1_dac netlist
   * - stage1.top_parasitic
     - top-plate capacitance beside the units, SAR phase (F)
     - AC of the comparator deck, less the units
   * - stage1.sum_parasitic
     - sum-node capacitance beside the others (F)
     - feedback factor from the loop's AC, less the rest
   * - comparator1.offset, offset_sigma
     - stage-1 comparator offset at the top plates (V)
     - recorded in-stage threshold sigma, times the attenuation
   * - opamp.offset_sigma
     - op-amp input offset sigma (V)
     - recorded 200-sample run
   * - stage2.groups_p, groups_n, sigmas, top_parasitic
     - groups of 32 down to 1 unit and the 65 fixed units (F)
     - stage2_dac netlist, kit, AC of the comparator deck
   * - comparator2.offset_sigma, noise
     - StrongARM offset sigma and rms noise (V)
     - recorded 200-sample run; noise estimated, no block run
   * - mode_10msps, mode_2p5msps: dc_gain_db
     - op-amp DC gain in its loop
     - AC of the amplifier deck
   * - residue_noise
     - rms noise of the sampled residue (V)
     - .noise of the amplifier deck
   * - comparator1_noise
     - preamp's rms input noise (V)
     - .noise of the comparator deck
   * - settling_offset, _linear, _square, _cubic
     - e0 to e3 of e(r)
     - residue steps of the amplifier deck

The offset sigmas are those of the recorded runs at ss_cold (recorded runs, sections Offsets over
200 samples and Comparator threshold in the stage): 4.81 mV at the input for the stage-1
threshold in the stage, 2.58 mV for the op-amp and 4.43 mV for the StrongARM. They serve every
corner, since a mismatch run of its own would outlast the bench. The StrongARM's noise, 0.4 mV,
is an estimate and reaches the input divided by 4.

Block runs
----------

The command benches write their decks from ``benches/model_*.sp`` with the sign-off's header and
cells, run them with at most three ngspice processes, and stop with a non-zero exit when a run
fails or a result file is missing, short or not a number. The parameter file of the corner is
left in the run folder as ``parameters.toml``. model_agreement runs the amplifier deck at
10 MS/s alone, and its parameter file repeats that mode for 2.5 MS/s.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and state
     - Results
   * - model_amplifier.sp, each speed
     - input switches at zero input, stage1_dac, bias, op-amp, the comparator's preamp on the top
       plates and the stage-2 array as load, phases through the kit's buffers
     - five conversions whose 2-unit or 1-unit group moves at the amplify edge (0, -+300 and
       -+150 mV), read 0.5 ns before the stage-2 sampling edge; then the loops closed at DC as in
       opamp_loop, the DC gain and feedback factor by Tian's method, and .noise of the sampled
       residue from 100 kHz to 100 GHz
   * - model_comparator.sp
     - both arrays in the SAR phase with their comparators, preamp on
     - top-plate capacitance of each array at 1 MHz, preamp gain and its input noise at each speed
   * - model_stage1.sp (agreement only)
     - stage 1 with its logic through d_cosim and the stage-2 array as load
     - the residue and stage-1 code of 16 conversions

The settling error is fitted to the five steps against g times each step's ideal residue, so e(r)
holds the op-amp's incomplete settling, its slewing and its gain compression together. The
agreement levels put input k in stage-1 code k with a right residue of -135 + 18 k mV, from
3.75 mV inside the lowest threshold to 3.75 mV inside the highest. The model converts the same
levels without noise or mismatch, and ``residue_error_mv`` is the largest difference. The
settling fit takes the amplifier's offset and gain error from the step runs, since e0 and e1 hold
them.

Figures
-------

``model_sndr`` converts a coherent sine of 1 MHz at -0.5 dBFS, 4096 samples at each speed, and a
ramp of 64 levels a code for DNL and INL without noise, for each of the seeds 1 to 10, and prints
the worst of them. DNL and INL are taken from the ramp's transition levels against the line
through the first and the last. SNDR counts every bin but DC and the input's.

The figures below come from ``signoff sim signoff/adc.toml model_sndr`` and ``model_agreement``
at each corner in the CI run at commit f1a48a0, with the extracted op-amp and bias and the other
cells as schematics (model against transistors for the agreement). CPU time is that of the
bench's ngspice runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - sndr_10msps_db
     - at least 56 dB
     - 57.05
     - 57.09
     - 56.74
   * - sndr_2p5msps_db (stretch)
     - at least 58 dB
     - 57.10
     - 57.16
     - 56.81
   * - dnl_lsb (stretch)
     - at most 0.5 LSB
     - 0.94
     - 0.88
     - 0.84
   * - inl_lsb
     -
     - 0.71
     - 0.74
     - 0.72
   * - sfdr_db
     -
     - 65.0
     - 65.3
     - 65.0
   * - residue_error_mv
     - at most 1.5 mV
     - 0.31
     - 0.12
     - 0.46
   * - model_sndr CPU time
     -
     - 222 s
     - 236 s
     - 206 s
   * - model_agreement CPU time
     -
     - 468 s
     - 467 s
     - 441 s

Seed 3 is the worst draw at every corner. Its 8-unit group of the p side lies 2.0 sigma high and
its 4-unit group 2.6 sigma low, which gives code 510 a DNL of +0.94 LSB and codes 254 and 766
-0.73 and -0.75 LSB at tt. The model on the same run's parameter files gives 57.80 dB at tt for
seed 3 without noise, and 59.75 dB at tt and 59.83 dB at ss_cold with noise and no mismatch. The
stretch rows miss at every corner on the stage-1 units' matching: the DNL at the codes where the
8-unit and 4-unit groups switch, and the SNDR at 2.5 MS/s on the same mismatch and noise, which
the slower clock does not reduce.

The block runs gave these parameters at 10 MS/s (2.5 MS/s in parentheses where it differs).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - stage-1 unit
     - 31.09 fF
     - 34.13 fF
     - 28.06 fF
   * - stage-1 top-plate parasitic
     - 161.7 fF
     - 161.5 fF
     - 163.9 fF
   * - sum-node parasitic
     - 74.0 fF
     - 75.0 fF
     - 72.2 fF
   * - stage-2 top-plate parasitic
     - 76.1 fF
     - 78.9 fF
     - 73.2 fF
   * - op-amp DC gain
     - 69.6 dB (72.5 dB)
     - 70.6 dB (74.4 dB)
     - 66.7 dB (68.2 dB)
   * - feedback factor, interstage gain g
     - 0.145, 0.9977
     - 0.149, 0.9980
     - 0.141, 0.9967
   * - settling error e at +150 and -150 mV
     - -0.28 and -0.16 mV
     - -0.59 and +0.27 mV
     - -0.30 and -0.12 mV
   * - settling error e at +300 and -300 mV
     - -0.31 and -0.07 mV
     - -0.58 and +0.24 mV
     - -0.80 and +0.79 mV
   * - residue noise, rms
     - 557 uV (538 uV)
     - 480 uV (461 uV)
     - 685 uV (667 uV)
   * - preamp input noise, rms
     - 214 uV (221 uV)
     - 222 uV (219 uV)
     - 241 uV (251 uV)

The top-plate parasitic is 30 to 37% of the sampling capacitance, against the plan's 96 fF for
the top plate and sum node together: the preamp's 16/0.5 um input pair, the amplify switches,
the 16 um short and the 8 um resets load it. It sets the array's attenuation to 0.73 to 0.77
and, with the sum node, a feedback factor of 0.14 to 0.15 against the plan's 0.175.

Planted fault
-------------

``tests/faults/feedback_unit_size.patch`` draws the four feedback units of the p side 4.8 um
square in place of 4.5 um, so the p side's Cf is 14% large and the residue falls 6% short of its
span. The model reads the units from the netlist, and model_sndr on a patched copy reads
sndr_10msps at 48.61 dB at tt and 48.41 dB at ss_cold and ff_hot in the CI run at commit
f1a48a0.

Plots
-----

``make model-plots`` draws the spectra at both speeds and the DNL and INL of the worst draw into
``doc/`` from the parameter file of a model_sndr run, ss_cold unless ``MODEL_RUN`` names another
run folder.

.. image:: model_spectrum_10msps.png
.. image:: model_spectrum_2p5msps.png
.. image:: model_linearity.png

Recorded sine runs
------------------

``model.record.sine_run(parameters, times, values, speed)`` converts the input values of a
transistor sine run at its own sampling instants, without noise and, by default, without
mismatch, and returns the model's codes with their SNDR, SFDR and harmonics. The instants must be
evenly spaced and the input a coherent sine.
