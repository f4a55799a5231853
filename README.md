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

Every figure below comes from the schematic netlists (no layout is drawn yet), in the
`signoff run` of `.ci/run` on a clean clone of this repository on 2026-12-20, which ended in
SIGNOFF OPEN with every failure on the pending list. The model rows have no figure yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| opamp_dc_gain | at least 62 dB | 71.5 dB | ff_hot, speed 1 | met |
| opamp_phase_margin | at least 60 deg | 90.4 deg | ff_hot, speed 0 | met |
| cmfb_phase_margin | at least 45 deg | 96.2 deg | ff_hot, speed 0 | met |
| residue_settling | at most 1.2 mV | 9.47 mV (tt 0.82 mV, ff_hot 9.42 mV) | ss_cold | missed at ss_cold and ff_hot |
| comparator_offset | sigma at most 10 mV | 2.67 mV over 30 samples | ss_cold | met |
| residue_range | at most 300 mV | 57.1 mV over 16 samples, no decision error | ss_cold | met |
| ramp_linearity_10msps | at most 1.5 LSB | 2.18 LSB (tt and ff_hot 0.0003 LSB, every code exact) | ss_cold | missed at ss_cold |
| ramp_linearity_2p5msps | at most 1.5 LSB | 0.0003 LSB, every code exact | tt | met |
| power_10msps | at most 1.1 mW | 0.442 mW | tt | met |
| power_2p5msps | at most 0.4 mW | 0.125 mW | tt | met |
| bias_startup_time | at most 5 us | 0.30 us | ss_cold | met |
| bias_started | at least 1 uA | 1.96 uA | ss_cold, speed 0 | met |
| logic_reset_unknowns | 0 bits | 0 bits | Icarus, RTL | met |
| logic_reset_cycles | at least 32 cycles | 112 cycles | Icarus, RTL | met |
| goal on residue_range, every sample | below 150 mV | 57.1 mV | ss_cold | met |
| sndr_10msps, model_agreement, dnl, sndr_2p5msps | | not built | model | pending |
| logic_bench_*, logic_flow rows | | not built | | pending |

Both planted faults were caught in that run. In runs of the patched copies made while designing,
the bias generator without its start-up device stayed near zero current at ss_cold (bias_ua of
8.5e-7 uA) and took 6.4 us to start at tt, and the swapped op-amp reset and amplify edges failed
the RTL phase check 37 times.

![codes against input at tt, 10 MS/s](doc/ramp_tt.png)

The plot shows the 16 codes of the converter_ramp run at tt and 10 MS/s listed above, against the
ideal code of each level. `measure/ramp_plot.py` made it from that run's codes, and `make ramp`
makes it anew in `build/`.

Wall time of each single-threaded ngspice run in that CI run, which is the CPU time of one core:

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| stage1_residue | 16 | 131.3 | 8.7 |
| converter_ramp | 4 | 59.4 | 17.4 |
| stage1_settling | 3 | 32.7 | 11.0 |
| opamp_loop | 6 | 5.5 | 1.0 |
| comparator_offset | 30 | 4.1 | 0.2 |
| bias_startup | 6 | 0.8 | 0.2 |
| all | 65 | 233.9 | |

The whole CI run took 37 minutes of wall time on 8 cores, against the plan's aim of 30 minutes;
the planted faults added 12 s. CI prints this table and its wall time at every run.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines. It runs the
benches at the specification's corners and mismatch samples and holds every figure to the locked
limits in `signoff/adc.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has failures that all stand in `signoff/pending`, each with its figure and its
reason, and CI prints that list.

## Use

Two commands do the whole set-up on a fresh machine of the project's kind (ngspice, xschem,
Verilator, Icarus Verilog and `signoff` on the path, the kit in `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make ramp` | Converts a 16-level full-scale ramp with the whole converter at tt, 10 MS/s, prints the codes and writes `build/ramp_tt.png` (about 22 minutes on one core) |
| `make test` | pytest on the measurement code, the RTL tests, then `signoff run` on every configuration in `signoff/` |

`make netlist` writes the cells' netlists to `build/xschem/`, `make cosim` builds the logic for
d_cosim, and `make symbols` remakes the xschem symbols from the schematics.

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
| `spice/` | stage 1, the converter and the logic's co-simulation subcircuit |
| `rtl/` | adc_control, its d_cosim wrapper and the make fragment that builds it |
| `benches/` | one ngspice deck a bench |
| `measure/` | measurement code that the benches run after ngspice |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, RTL tests in `tests/rtl/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the design-review table |
