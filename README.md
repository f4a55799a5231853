# 10-bit SAR-assisted two-stage pipeline ADC on IHP SG13G2

This is the per-column-group converter of an image-sensor readout chip, 10 bits at 10 MS/s, with a
2.5 MS/s low-power mode, on the 1.2 V sg13_lv devices of IHP SG13G2. Stage 1 samples the 1.2 Vpp
differential input on a 0.5 pF-per-side cap_cmim array, resolves four bits with a SAR search on the
same array, and amplifies the residue by 4 in a half-gain MDAC around a gain-boosted telescopic
op-amp. Stage 2 is a 7-bit SAR that samples the residue on 128 units and switches only 63 of them
to the references, so its range is half the input range and no second reference pair is needed.
One bit of redundancy between the stages absorbs stage-1 decision errors, and the logic adds the
two codes.

Every analog block is an xschem schematic on the kit's devices. The levels above them are
hand-written SPICE, and the conversion logic is synthesisable SystemVerilog that drives the
transistors through the kit's sg13g2_buf_4 cells, co-simulated in ngspice by d_cosim and Verilator.
The logic clocks each register group only in its own ticks, through the kit's integrated clock
gates, and goes through the kit's stock OpenROAD flow. A Python model of the converter's errors
and noise (`model/`, described in `doc/error_model.rst`) takes its parameters from block runs at
each corner and carries the SNDR and DNL rows. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 vinp, vinn --> input_switch x2 --> stage1_dac (groups 8 4 2 1 + 1, Cf) --top--> stage1_comparator --+
                                        | sum, out                                                    |
 speed --> bias --> op-amp, preamp   stage1_opamp (gain-boosted telescopic, SC-CMFB)                 |
                                        | residue                                                     v
                                     stage2_dac (32 16 8 4 2 1 + 65 at vcm) --> stage2_comparator --> |
                                                                                                      v
 clk (16 fs), reset_n, speed --> adc_control: phases, both SARs, correction ------------> dout[9:0], valid
```

## Results

Every figure below comes from the run of `.ci/run` on a clean clone of this repository with an
empty HOME on 2026-12-22 at commit f1a48a0, which ended with exit 0 55.6 minutes after its first
make step; the commits after it change documents only. `signoff/adc.toml`, `signoff/opamp.toml`
and `signoff/crossing.toml` each ended in SIGNOFF PASS, `signoff/pending` lists no row, and every
planted fault was caught. Its `make ramp` at tt and 10 MS/s took 27.7 minutes on one core, with
every code exact at levels at code centres and 0.564 mW. The op-amp and the bias generator are
drawn, and every bench that holds them simulates their extracted netlists (C only): the
converter's sign-off the op-amp's extraction with identical fingers merged, and
`signoff/opamp.toml` Magic's own. The other cells are schematics with estimated wire loads. The
sign-off labels a transistor row "met on the schematic" because some of its cells are schematics.

| Row | Limit | Worst figure | Where | Typical (tt) | Source | Status |
|---|---|---|---|---|---|---|
| opamp_dc_gain | at least 62 dB | 65.6 dB | ff_hot, speed 1 | 69.4 dB | extracted | met |
| opamp_phase_margin | at least 60 deg | 91.9 deg | tt, speed 0 | 94.6 deg at speed 1 | extracted | met |
| cmfb_phase_margin | at least 45 deg | 103.6 deg | ff_hot, speed 1 | 104.8 deg | extracted | met |
| residue_settling | at most 1.2 mV | 0.288 mV (ff_hot 0.036 mV) | ss_cold | 0.031 mV | extracted op-amp | met |
| comparator_offset | sigma at most 10 mV | 2.83 mV over 30 samples | ss_cold | | schematic | met |
| residue_range | at most 300 mV | 57.9 mV over 16 samples at 16 levels 30 mV from the fourth decision's thresholds, no decision error | ss_cold | | transistors | met |
| ramp_linearity_10msps | at most 1.5 LSB | 0.0003 LSB, levels at code centres, every code exact | every corner | 0.0003 LSB | transistors | met |
| ramp_linearity_2p5msps | at most 1.5 LSB | 0.0003 LSB, levels at code centres, every code exact | tt | | transistors | met |
| power_10msps | at most 1.1 mW | 0.564 mW | tt | | transistors | met |
| power_2p5msps | at most 0.4 mW | 0.157 mW | tt | | transistors | met |
| bias_startup_time | at most 5 us | 0.30 us | ss_cold, speed 1 | 0.14 us | extracted | met |
| bias_started | at least 1 uA | 1.96 uA | ss_cold, speed 0 | | extracted | met |
| sndr_10msps | at least 56 dB | 56.74 dB | ff_hot | 57.05 dB | model | met |
| model_agreement | at most 1.5 mV | 0.46 mV | ff_hot | 0.31 mV | model against transistors | met |
| dnl (stretch) | at most 0.5 LSB | 0.94 LSB | tt | 0.94 LSB | model | missed, printed |
| sndr_2p5msps (stretch) | at least 58 dB | 56.81 dB | ff_hot | 57.10 dB | model | missed, printed |
| logic_bench_failures, logic_bench_coverage | 0, at least 1000 | 0 of 1206 conversions | RTL in Icarus | | RTL | met |
| logic_reset_unknowns, logic_reset_cycles | 0 bits, at least 32 | 0 bits over 203 cycles | RTL in Icarus | | RTL | met |
| logic_route_violations | 0 | 0 | stock flow | | routed logic | met |
| setup and hold slack, slow, 5% derate | at least 0 ns | 0.059 and 0.311 ns | slow Liberty | | routed logic | met |
| setup and hold slack, fast, 5% derate | at least 0 ns | 0.501 and 0.099 ns | fast Liberty | | routed logic | met |
| goals on transistor and logic power | 0.6 and 0.5 mW at 10 MS/s, 0.2 and 0.2 mW at 2.5 MS/s | 0.564 and 0.327 mW, 0.157 and 0.082 mW | tt | | transistors, routed logic | met |
| goals on their sums | 1.1 and 0.4 mW | 0.891 and 0.239 mW | tt | | | met |
| goal on residue_range, every sample, at the row's levels only | below 150 mV | 57.9 mV | ss_cold | | transistors | met |
| goals on ramp gain and offset | 0.95 to 1.05, 16 LSB | gain 1.000, offset 0.0000 LSB | every corner | | transistors | met |
| goal on input-switch stress | at most 1.32 V | 1.32 V | ff_hot | 1.20 V | schematic | met |
| goal on input-switch third harmonic | below -74 dBc | -107.1 dBc | ss_cold | -118.2 dBc | schematic | met |
| goal on amplify-switch stress | at most 1.32 V | 1.32 V | ff_hot | 1.20 V | schematic | met |
| goal on the booster loops' phase margin | at least 60 deg | 69.3 deg | ss_cold, speed 1 | 71.7 deg | extracted | met |
| loop_unity_band (stretch) | at most 1.5 octaves | 1.29 octaves | ss_cold, speed 1 | 0.98 octaves | extracted | met |
| goal on loop_step_overshoot | at most 10% | 0% | every corner | 0% | extracted | met |
| op-amp alone, phase margin and step error (`signoff/opamp.toml`) | 60 deg, 1.2 mV | 90.3 deg, 0.088 mV | tt at speed 0, ss_cold | 90.5 deg, 0.016 mV | extracted | met |
| op-amp gain at ff, 85 C, 1.08 V (`signoff/crossing.toml`) | at least 62 dB | 62.64 dB (65.73 dB at speed 0) | speed 1 | | extracted | met |

The goal on residue_range holds at the row's levels only. Near a stage-1 threshold a right
decision already leaves 150 mV before offsets, so the goal fails there.

The op-amp rows hold on the schematic too, in `make opamp-schematic` of the same run: worst gain
66.1 dB, phase margin 91.6 degrees, CMFB margin 97.7 degrees, booster margin 63.2 degrees and
step error alone 0.052 mV. The planted faults, all caught in that run, are the bias generator
without its start-up device (schematic and layout, caught by bias_started), the op-amp layout
without the TopVia1 of its CMFB capacitors' top plates (caught by LVS in `signoff/opamp.toml`),
the p-side feedback units of stage 1 drawn 4.8 um in place of 4.5 um (caught by sndr_10msps in the
model, 48.41 to 48.61 dB), the reset and amplify edges swapped in the RTL, and the upper clip of
the output code left out of the RTL (caught by the logic bench).

![codes against input at tt, 10 MS/s](doc/ramp_tt.png)

The plot shows the 16 codes of the `make ramp` run above at tt and 10 MS/s against the ideal code
of each level, with the levels at code centres; every code is exact in every ramp run of that
CI run. `measure/ramp_plot.py` made it, and `make ramp` makes it anew in `build/`.

Wall time of each bench's runs in that CI run, which is the CPU time of one core for the
single-threaded ngspice runs of the converter's sign-off:

| Bench | Configuration | Runs | Wall minutes, summed | Longest run, minutes |
|---|---|---|---|---|
| stage1_residue | adc | 16 | 121.3 | 8.4 |
| converter_ramp | adc | 4 | 103.9 | 26.3 |
| stage1_settling | adc | 3 | 29.7 | 10.2 |
| opamp_loop | adc | 6 | 22.3 | 5.3 |
| amplify_switch_stress | adc | 3 | 17.2 | 6.0 |
| input_switch_linearity | adc | 3 | 12.8 | 4.6 |
| input_switch_stress | adc | 3 | 9.8 | 3.4 |
| comparator_offset | adc | 30 | 6.4 | 0.3 |
| bias_startup | adc | 6 | 4.0 | 0.9 |
| model_agreement, command | adc | 3 | 20.3 | 7.0 |
| model_sndr, command, up to three ngspice runs at once | adc | 3 | 7.9 | 3.0 |
| logic_flow, logic_bench, logic_reset, commands | adc | 3 | 4.2 | 3.7 |
| opamp_alone | opamp | 6 | 77.4, at lower priority | 21.3 |
| all in `signoff/adc.toml` | | 83 | 359.9 | |

The sign-off of `signoff/adc.toml` takes all eight cores and ended after 54.9 minutes. The RTL
tests, the other two sign-offs and `make opamp-schematic` run beside it at a lower priority, in
the cycles that it leaves, so their wall times are longer than their CPU times. The sign-off
starts its runs in the order of the specification's rows, so the four ramp runs, the longest,
start after the sixteen residue samples, about 20 minutes in, and end its rows after 46.7
minutes; the planted faults follow in 8.1 minutes. CI prints its wall time and the sign-offs'
part of this table at every run. This run took longer than the 30 minutes that CI aims at.

## Layout

The op-amp with its CMFB capacitors and switches, and the bias generator, are drawn by the Magic
Tcl scripts in `layout/`, which place the kit's devices through its generators and wire them by
hand with the procedures of `layout/devices.tcl`. The input pair is one common-centroid device
of 16 fingers with a dummy at each end, the PMOS loads are common-centroid over two rows, the
cascodes are interdigitated in pairs, the four CMFB capacitors form a 2 by 2 common-centroid
block, and each PMOS row taller than 10 um has a second n-well tap strip above it.
`signoff/opamp.toml` holds both cells to zero DRC errors in the kit's KLayout deck, an LVS match
and the op-amp's rows on Magic's extracted netlists. `make merged` writes the op-amp's
extraction with identical fingers merged into one device with m (82 devices in place of 290),
which the converter's sign-off and the recorded runs simulate, since it reads the same figures and
runs a fifth faster.

| Cell | Size | Area |
|---|---|---|
| stage1_opamp | 42.0 x 205.3 um | 8622 um2 |
| bias | 45.8 x 29.9 um | 1366 um2 |

![stage-1 op-amp layout](doc/layout_stage1_opamp.png) ![bias generator layout](doc/layout_bias.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines. It runs the
benches at the specification's corners and mismatch samples and holds every figure to the locked
limits in `signoff/adc.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`, each with its figure and its
reason, and CI prints that list.

| Configuration | Kind | What it holds |
|---|---|---|
| `signoff/adc.toml` | models | every row of the specification on the transistor benches, with the drawn cells extracted |
| `signoff/opamp.toml` | analog | DRC and LVS of the drawn cells, and the op-amp alone in its feedback network |
| `signoff/crossing.toml` | models | the op-amp's DC gain at ff, 85 C and 1.08 V with bcs passives |

## Use

Two commands do the whole set-up on a fresh machine of the project's kind (ngspice, xschem, Magic,
KLayout, Verilator, Icarus Verilog, OpenROAD with Yosys, the stock OpenROAD flow in `$FLOW_HOME`
and `signoff` on the path, the kit in `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make ramp` | Converts a 16-level full-scale ramp with the whole converter at tt and 10 MS/s, prints the codes, the fit error and the supply power, and writes `build/ramp_tt_10msps.png` (about 28 minutes on one core beside the sign-off) |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/`, the converter's on eight cores, with the RTL tests and the other configurations beside it at a lower priority |

CI runs `make ramp` on one core beside `make test`. The 2.5 MS/s ramp and the other corners are
rows of the sign-off.

`make netlist` writes the cells' netlists to `build/xschem/`, `make layout` draws the two cells into
`build/layout/` and their pictures into `doc/`, `make merged` writes the op-amp's extracted netlist
with identical fingers merged, which the converter's benches simulate, `make cosim` builds the
logic for d_cosim, `make opamp-schematic` runs the op-amp's rows on its schematic, and
`make symbols` remakes the xschem symbols from the schematics. `make rtl-test` runs the RTL tests,
`make logic-bench` the cocotb bench around the model, `make flow` takes the logic through the
stock flow and `make logic-flow` adds its timing and power. The pictures in `doc/` come from
`make loop-plot`, `make logic-picture` and `make model-plots`. The recorded runs of
`doc/recorded_runs.rst` are the targets `crossings`, `speed-toggle`, `fourth-decision`,
`comparator-in-stage`, `offsets`, `power-split` and `sine`.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | in | 0.3 to 0.9 V each, common mode 0.6 V | differential input, 1.2 Vpp full scale |
| vrefp, vrefn, vcm | in | 0.9, 0.3, 0.6 V | references, decoupled inside the IP |
| clk | in | 0 to vdd | 16 times the sample rate, 50% duty |
| reset_n | in | 0 to vdd | active low |
| speed | in | 0 to vdd | 1 for 10 MS/s, 0 for 2.5 MS/s, taken at a conversion boundary |
| dout[9:0] | out | 0 to vdd | output code, 512 at zero input |
| valid | out | 0 to vdd | high while dout holds a code |
| vdd, vss | supply | 1.08 to 1.32 V | |

One LSB is 1.1719 mV differential. dout and valid update 24 ticks after the start of the
conversion whose code they carry. valid stays low for 16 conversions after reset and after each
change of speed, while the CMFB capacitors settle.

reset_n must be held low for at least 5 us after the supply has reached 90% of its value, so
that the bias generator has started before the blanked conversions begin. It must be held for two
clock cycles at least and released away from a clock edge. Before speed falls the clock is slowed,
and speed rises before the clock speeds up.

## Timing

A conversion takes 16 ticks. Stage 1 tracks in ticks 0 to 3, opens its top plates in the middle of
tick 3 (the sampling instant), and decides at the ends of ticks 4 to 7. The op-amp is reset until
the end of tick 7 and amplifies from the middle of tick 8 to the end of tick 15, and stage 2 samples
the residue in the middle of tick 15 and decides it during ticks 0 to 6 of the next conversion.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells and their symbols |
| `layout/` | the Magic scripts of the drawn cells, and the KLayout steps that finish their GDS and draw their pictures |
| `spice/` | stage 1, the converter and the logic's co-simulation subcircuit |
| `rtl/` | adc_control, its d_cosim wrapper and the make fragment that builds it |
| `flow/` | the stock flow's configuration, constraints and the timing and power scripts of the logic |
| `model/` | the error model, its command benches, plots and the sine comparison |
| `benches/` | one ngspice deck a bench |
| `measure/` | measurement code that the benches run after ngspice |
| `signoff/` | the configurations, the locked limits and the pending list |
| `records/` | configurations of the recorded runs and the crossings, kept out of sign-off |
| `tests/` | pytest tests, RTL tests in `tests/rtl/`, the cocotb logic bench in `tests/logic/`, planted faults in `tests/faults/`, test inputs in `tests/cases/` |
| `doc/` | the datasheet, the error model, design notes, the design-review table, the recorded runs and the pictures |
