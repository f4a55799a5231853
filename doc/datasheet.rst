10-bit SAR-assisted pipeline ADC
================================

The converter is the per-column-group ADC of an image-sensor readout chip in IHP SG13G2, on the
1.2 V sg13_lv devices. It converts a 1.2 Vpp differential input to 10 bits at 10 MS/s, and at
2.5 MS/s in its low-power mode, from a clock of 16 times the sample rate.

Stage 1 samples the input on the bottom plates of a 0.5 pF-per-side cap_cmim array through
bootstrapped switches, resolves four bits with a SAR search on the same array, and then amplifies
the residue by 4 with a feedback capacitor of four units around a gain-boosted telescopic op-amp
with switched-capacitor common-mode feedback. The top plates join the op-amp's inputs through
NMOS switches whose gates are bootstrapped from vcm, so they stay fast at the low supply. The
half gain keeps the feedback factor near 1/7 and the op-amp's swing within 150 mV per side.
Stage 2 is a 7-bit SAR with a StrongARM latch that samples the residue on 128 units and switches
63 of them to the references, so its range is half the input range. One bit of redundancy between
the stages absorbs stage-1 decision errors up to half a stage-1 LSB, and the logic adds the two
codes as 64 D1 + D2 - 32, clipped to 0 and 1023.
A constant-gm bias generator with start-up feeds the op-amp and the comparator's preamp, and the
speed pin scales both currents by 4.

Key figures
-----------

Every figure in this datasheet comes from the CI run of 2026-12-22 at commit f1a48a0 unless its
section names another run. The model figures are the worst of ten fixed-seed mismatch draws, and
their noise is an estimate from .noise analyses, since ngspice devices are silent in transient,
except the StrongARM's 0.4 mV, which is assumed and which no run gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - 10 MS/s, tt
     - 10 MS/s, worst
     - 2.5 MS/s, tt
     - 2.5 MS/s, worst
     - Source
   * - resolution
     - 10 bits
     -
     - 10 bits
     -
     -
   * - input range
     - 1.2 Vpp differential
     -
     - 1.2 Vpp differential
     -
     -
   * - SNDR, 1 MHz at -0.5 dBFS
     - 57.05 dB
     - 56.74 dB (ff_hot)
     - 57.10 dB
     - 56.81 dB (ff_hot)
     - model
   * - ENOB
     - 9.18 bits
     - 9.13 bits
     - 9.19 bits
     - 9.14 bits
     - model
   * - SFDR, 1 MHz
     - 65.0 dB
     - 65.0 dB (ff_hot)
     -
     -
     - model
   * - DNL
     - 0.94 LSB
     - 0.94 LSB (tt)
     -
     -
     - model
   * - INL
     - 0.71 LSB
     - 0.74 LSB (ss_cold)
     -
     -
     - model
   * - supply power, analog blocks
     - 0.564 mW
     -
     - 0.157 mW
     -
     - transistors
   * - supply power, logic
     - 0.327 mW
     -
     - 0.082 mW
     -
     - routed logic
   * - supply power, converter
     - 0.891 mW
     -
     - 0.239 mW
     -
     - sum
   * - Walden figure of merit, P / (2^ENOB fs)
     -
     - 159 fJ/step
     -
     - 169 fJ/step
     - worst SNDR, tt power
   * - Schreier figure of merit, SNDR + 10 log(fs / 2P)
     -
     - 154.2 dB
     -
     - 154.0 dB
     - worst SNDR, tt power
   * - latency
     - 24 clock ticks, 150 ns
     -
     - 24 clock ticks, 600 ns
     -
     -

The specification holds power at the typical corner only, so the power figures and the figures of
merit use the tt power with the worst corner's SNDR.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - 0.3 to 0.9 V each, common mode 0.6 V
     - differential input, 1.2 Vpp full scale, driven through 50 ohm or less each side
   * - vrefp, vrefn, vcm
     - in
     - 0.9, 0.3 and 0.6 V
     - references and common mode, decoupled inside the IP
   * - clk
     - in
     - 0 to vdd, 50% duty
     - 160 MHz at 10 MS/s, 40 MHz at 2.5 MS/s
   * - reset_n
     - in
     - 0 to vdd
     - active low
   * - speed
     - in
     - 0 to vdd
     - 1 for 10 MS/s, 0 for 2.5 MS/s, applied at a conversion boundary
   * - dout[9:0]
     - out
     - 0 to vdd
     - output code, 512 at zero input, offset binary
   * - valid
     - out
     - 0 to vdd
     - high while dout holds a code
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

One LSB is 1.1719 mV differential, and code c covers the inputs from (c - 512) to (c - 511) LSB.

Timing
------

A conversion takes 16 ticks of clk. Stage 2 works on the residue of conversion n - 1 while
stage 1 samples and decides conversion n. A comparator fires on a rising edge and the logic takes
its decision on the falling edge half a tick later.

.. list-table::
   :header-rows: 1

   * - Tick
     - Stage 1
     - Op-amp
     - Stage 2
   * - 0 to 2
     - track, top plates at vcm
     - reset, Cf cleared
     - decisions 1 to 3 of conversion n - 1
   * - 3
     - top plates open in the middle of the tick (the sampling instant), input switches open at
       its end
     - reset
     - decision 4
   * - 4 to 7
     - decisions 1 to 4 at the ends of the ticks
     - reset, released at the end of tick 7
     - decisions 5 to 7; code taken in the middle of tick 7
   * - 7, end
     -
     -
     - dout and valid of conversion n - 1 update
   * - 8
     - last group switches in the middle of the tick, amplify switches close
     - amplify
     - bottom plates track the residue
   * - 9 to 15
     -
     - amplify
     - track; top plates open in the middle of tick 15 (the residue's sampling instant)

dout and valid of conversion n update at the rising edge that ends tick 7 of conversion n + 1,
24 ticks after conversion n starts, and hold for 16 ticks. The first rising clock edge after
reset_n rises starts tick 0 of conversion 0.

Integration
-----------

After power-up, reset_n must be held low for at least 5 us after the supply has reached 90% of
its value, so that the bias generator has started before the blanked conversions begin. reset_n
is released away from a clock edge, and the clock may run or stand still during reset. valid
stays low for 16 conversions after reset and after each change of speed, while the
common-mode feedback capacitors settle. The speed synchroniser resets to the fast mode, so a
converter started at 2.5 MS/s converts its first conversion on the fast bias, applies the slow
mode at the next boundary and gives its first valid code at conversion 17.

While reset_n is low, the drivers of sample1, opamp_reset and sample2 hold them high whatever
the logic's state, so both arrays' top plates sit at vcm and the op-amp is in its reset from
power-up on. Every switched-capacitor node but the CMFB node then has a DC path, and a
chip-level simulation finds the converter's operating point at any input without initial
conditions. The CMFB node has only capacitors by design; the project's benches start it at its
settled level of the corner.

At a change of speed the clock is slowed before speed falls, and speed rises before the clock
speeds up, so the op-amp never runs on the slow bias at the fast clock. The fast bias settles at
either clock.

The references come from outside through 10 ohm or less each. Inside the IP, vrefp and vrefn
each carry 3.9 pF of cap_cmim to vss and vcm 2 pF at stage 1, and each of the three 1 pF more at
stage 2. In the recorded power-split run at tt the converter draws 1.86 uA on average from vrefp
at 10 MS/s, -1.90 uA from vrefn and 1.75 uA from vcm, in charge packets at the switching edges
that the local capacitors supply.

Specification
-------------

Each row of the specification with its worst figure over the corners tt (1.2 V, 27 C), ss_cold
(1.08 V, -20 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). "Extracted" means the
drawn op-amp and bias generator from their extracted netlists with the other cells as schematics
with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - op-amp DC gain in its loop
     - at least 62 dB
     - 65.6 dB
     - ff_hot, 10 MS/s
     - extracted and schematic
     - met
   * - op-amp phase margin in its loop
     - at least 60 deg
     - 91.9 deg
     - tt, 2.5 MS/s
     - extracted
     - met
   * - stage-1 residue settling at the end of amplify, 10 MS/s
     - at most 1.2 mV
     - 0.288 mV (0.036 mV at ff_hot, 0.031 mV at tt)
     - ss_cold
     - extracted op-amp
     - met
   * - stage-1 comparator offset sigma, untrimmed
     - at most 10 mV
     - 2.83 mV, 30 samples
     - ss_cold
     - schematic
     - met
   * - stage-1 residue at 16 levels 30 mV from the fourth decision's thresholds, every sample
     - inside 300 mV
     - 57.9 mV, 16 samples
     - ss_cold
     - transistors
     - met
   * - 16-level ramp, levels at code centres, distance from the best-fit line, 10 MS/s
     - at most 1.5 LSB
     - 0.0003 LSB, every code exact
     - every corner
     - transistors
     - met
   * - 16-level ramp, levels at code centres, distance from the best-fit line, 2.5 MS/s
     - at most 1.5 LSB
     - 0.0003 LSB, every code exact
     - tt
     - transistors
     - met
   * - SNDR, 1 MHz at 10 MS/s
     - at least 56 dB
     - 56.74 dB
     - ff_hot
     - model
     - met
   * - supply power, 10 MS/s
     - at most 1.1 mW
     - 0.891 mW (0.564 analog, 0.327 logic)
     - tt
     - transistors and routed logic
     - met
   * - supply power, 2.5 MS/s
     - at most 0.4 mW
     - 0.239 mW (0.157 analog, 0.082 logic)
     - tt
     - transistors and routed logic
     - met
   * - model against transistors, stage-1 residue at 16 levels
     - within 1.5 mV
     - 0.46 mV
     - ff_hot
     - model and transistors
     - met
   * - DNL (stretch)
     - within 0.5 LSB
     - 0.94 LSB
     - tt
     - model
     - missed
   * - SNDR at 2.5 MS/s (stretch)
     - at least 58 dB
     - 56.81 dB
     - ff_hot
     - model
     - missed

The op-amp's gain at the crossing of ff, 85 C and 1.08 V, outside the sign-off corners, is
62.64 dB at 10 MS/s and 65.73 dB at 2.5 MS/s, extracted. The stage-1 residue row holds at its
16 levels 30 mV from the fourth decision's thresholds, where a right decision leaves about 30 mV.
At a stage-1 threshold a right decision already leaves 150 mV before offsets, so the figure holds
for these levels only. The DNL row misses from the mismatch of the 31 fF stage-1 units in the
worst of the ten draws, 0.84 to 0.94 LSB over the corners. The stretch SNDR at 2.5 MS/s misses by
the same mismatch and noise as at 10 MS/s.

The logic passes its self-checking bench around the model (0 failures in 1206 conversions over
both speeds, speed changes and a reset), its reset test in Icarus (no unknown output bit over
203 cycles), and the kit's stock OpenROAD flow with no routing violation and setup and hold slacks
of 0.059 and 0.311 ns at the slow corner and 0.501 and 0.099 ns at the fast corner, each with a
5% derate, at the 160 MHz clock.

Power
-----

The analog blocks' split comes from the recorded power-split run at tt, on the same conversions
as the sign-off's converter_ramp, at commit f1a48a0. The logic's power comes from the flow's
power report at typical with the switching of a converter run on the routed netlist.

.. list-table::
   :header-rows: 1

   * - Block
     - 10 MS/s
     - 2.5 MS/s
   * - stage1_opamp, with its CMFB and cascode bias
     - 311.2 uW
     - 79.9 uW
   * - stage1_comparator
     - 170.2 uW
     - 46.1 uW
   * - bias
     - 42.3 uW
     - 21.1 uW
   * - logic's output buffers (30 sg13g2_buf_4, 3 sg13g2_nand2b_1)
     - 17.3 uW
     - 4.3 uW
   * - stage1_dac switch drivers
     - 9.7 uW
     - 2.4 uW
   * - stage2_comparator
     - 5.6 uW
     - 1.4 uW
   * - stage2_dac
     - 4.0 uW
     - 1.0 uW
   * - input switches, both sides
     - 3.5 uW
     - 0.9 uW
   * - analog blocks
     - 563.7 uW
     - 157.1 uW
   * - logic, routed
     - 327.4 uW
     - 82.0 uW
   * - converter
     - 891.1 uW
     - 239.1 uW

The references deliver 2.15 uW more at 10 MS/s and 0.52 uW at 2.5 MS/s, which is not supply
power.

Model and transistors
---------------------

The model agrees with the transistors on the stage-1 residue at 16 levels, one in each stage-1
code with right residues from -135 to +135 mV, within 0.31 mV at tt, 0.12 mV at ss_cold and
0.46 mV at ff_hot. The model's settling term is fitted to the amplifier's step runs, so it takes
the amplifier's offset and gain error from those runs.

The recorded runs, section Sine through the converter, compare a coherent sine through the whole
converter on transistors with the model on the same inputs, on the earlier design, before the
amplify-path changes.

Area
----

Area is reported only. The drawn cells are the op-amp with its CMFB and the bias generator; the
other cells are schematics.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Area
   * - stage1_opamp, drawn
     - 42.0 x 205.3 um
     - 8622 um2
   * - bias, drawn
     - 45.8 x 29.9 um
     - 1366 um2
   * - logic, routed in the stock flow
     - 142 x 142 um die
     - 20150 um2 (cells 6666 um2)

Plots
-----

.. figure:: ramp_tt.png

   Codes of the 16-level ramp at tt and 10 MS/s against the ideal codes, from
   ``measure/ramp_plot.py`` (``make ramp``).

.. figure:: model_spectrum_10msps.png

   The model's spectrum of a 1 MHz input at 10 MS/s in the worst draw at ss_cold, from
   ``model/plots.py`` (``make model-plots``) on that corner's parameters in the CI run.

.. figure:: model_spectrum_2p5msps.png

   The same at 2.5 MS/s.

.. figure:: model_linearity.png

   The model's DNL and INL in the worst draw at ss_cold, without noise, from ``model/plots.py``.

.. figure:: opamp_loop_tt.png

   Loop gain and phase of the stage-1 op-amp in its amplify-phase feedback network at tt and
   10 MS/s, extracted op-amp and bias, from ``measure/loop_plot.py`` (``make loop-plot``) on the
   CI run's opamp_loop data.

.. figure:: layout_stage1_opamp.png

   The stage-1 op-amp with its CMFB capacitors and switches, from ``layout/png.py``
   (``make layout``).

.. figure:: layout_bias.png

   The bias generator, from ``layout/png.py`` (``make layout``).

.. figure:: logic_layout.png

   The routed logic, from ``layout/png.py`` (``make logic-picture``).

