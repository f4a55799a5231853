CELLS := input_switch stage1_dac stage1_comparator stage1_opamp stage2_dac stage2_comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlist cosim layout merged symbols test ramp loop-plot opamp-schematic clean offsets speed-toggle fourth-decision comparator-in-stage crossings model-plots power-split sine rtl-test-beside comparator-delay converter-start memory settling-reference

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the main job: the whole converter on a ramp at typical and 10 MS/s, with its codes and plot
# The run is the sign-off's converter_ramp deck under the recorded-run configuration, which judges
# no row, so one speed can run alone.
RAMP_RUN := build/signoff/records.sim.converter_ramp/spec/converter_ramp/tt_speed_1.0
ramp: setup netlist cosim layout merged
	signoff sim records/records.toml converter_ramp --corner tt --at speed=1
	python3 -m measure.ramp_plot $(RAMP_RUN)/codes.txt build/ramp_tt_10msps.png
	@echo "plot: build/ramp_tt_10msps.png"

# datasheet plot: the op-amp's loop gain and phase at tt, 10 MS/s, from a run of its own unless
# LOOP_RUN names another run folder
LOOP_RUN ?= build/signoff/adc.sim.opamp_loop/spec/opamp_loop/tt_speed_1.0
loop-plot: setup netlist layout merged
	test -f $(LOOP_RUN)/loop_gain.txt || signoff sim signoff/adc.toml opamp_loop --corner tt --at speed=1
	python3 -m measure.loop_plot $(LOOP_RUN)/loop_gain.txt doc/opamp_loop_tt.png

# The converter's sign-off takes all eight cores. The RTL tests and the other sign-offs run beside
# it at a lower priority, in the cycles that it leaves, and each prints its report when it ends.
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: setup netlist cosim layout merged
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory -j 4 --output-sync=target rtl-test-beside $(CONFIGURATIONS:signoff/%.toml=signoff-%)

rtl-test-beside:
	nice -n 10 $(MAKE) --no-print-directory rtl-test

signoff-%:
	$(if $(filter adc,$*),,nice -n 10) signoff run signoff/$*.toml -j $(if $(filter adc,$*),8,1)

# recorded runs outside sign-off, results in doc/recorded_runs.rst
RECORD_CORES ?= 4
offsets: setup netlist layout merged
	signoff sim records/records.toml comparator_offset stage2_offset opamp_alone --corner ss_cold -j $(RECORD_CORES)

speed-toggle: setup netlist cosim layout merged
	signoff sim records/records.toml speed_toggle --corner ss_cold

fourth-decision: setup netlist cosim layout merged
	signoff sim records/records.toml fourth_decision --corner tt,ss_cold,ff_hot -j $(RECORD_CORES)

# nominal at every corner, then ten mismatch samples at ss_cold
comparator-in-stage: setup netlist cosim layout merged
	signoff sim records/records.toml comparator_in_stage --corner tt,ss_cold,ff_hot --samples 0 -j $(RECORD_CORES) --out build/signoff/comparator_in_stage_nominal
	signoff sim records/records.toml comparator_in_stage -j $(RECORD_CORES)

# supply power of each block over converter_ramp's 16 conversions, at both speeds
power-split: setup netlist cosim layout merged
	signoff sim records/records.toml power_split --corner tt -j 2

# each comparator's decision time against its input at every corner
comparator-delay: setup netlist layout
	signoff sim records/records.toml comparator_delay --corner ss_cold,tt,ff_hot -j $(RECORD_CORES)

# the whole converter started from its operating point at six DC inputs, at every corner
converter-start: setup netlist cosim layout merged
	signoff sim records/records.toml converter_start --corner tt,ss_cold,ff_hot -j $(RECORD_CORES)

crossings: setup netlist cosim layout merged
	signoff sim records/crossings.toml opamp_loop opamp_alone comparator_offset stage2_offset bias_startup stage1_settling -j $(RECORD_CORES)

# memory of the previous sample: the converter as built at every corner, and the stage-2 array
# alone at ss_cold
memory: setup netlist cosim layout merged
	signoff sim records/records.toml converter_memory --corner ss_cold,tt,ff_hot -j $(RECORD_CORES) --out build/signoff/converter_memory
	signoff sim records/records.toml stage2_memory -j $(RECORD_CORES)

# stage1_settling's reference against one slowed twice as long, with only amplify slowed, and
# with every phase slowed as the bench once did
settling-reference: setup netlist cosim layout merged
	signoff sim records/records.toml settling_reference -j $(RECORD_CORES) --out build/signoff/settling_reference
	signoff sim records/records.toml settling_reference --at every=1 -j $(RECORD_CORES) --out build/signoff/settling_reference_every

# a coherent sine through the whole converter at tt and ss_cold, against the model at the same
# instants with the parameters of a model_sndr run at the same corner
SINE_RUNS := build/signoff/records.sim.converter_sine/spec/converter_sine
SINE_MODEL := build/signoff/adc.sim.model_sndr/spec/model_sndr
sine: setup netlist cosim layout merged
	signoff sim records/records.toml converter_sine --corner tt,ss_cold --at speed=1 -j 2
	signoff sim signoff/adc.toml model_sndr --corner tt,ss_cold -j 2
	python3 -m model.compare $(SINE_RUNS)/tt_speed_1.0/codes.txt $(SINE_MODEL)/tt/parameters.toml
	python3 -m model.compare $(SINE_RUNS)/ss_cold_speed_1.0/codes.txt $(SINE_MODEL)/ss_cold/parameters.toml

# op-amp rows on the schematic netlists; the sign-off judges them on the extracted ones
opamp-schematic: setup netlist cosim layout
	signoff sim signoff/adc.toml opamp_loop --schematic -j 2
	signoff sim signoff/opamp.toml opamp_alone --schematic -j 2

# the error model's spectra at both speeds and its DNL and INL, for the worst draw, from the
# parameter file of one model_sndr run: ss_cold unless MODEL_RUN names another run folder
MODEL_RUN ?= build/signoff/adc.sim.model_sndr/spec/model_sndr/ss_cold
model-plots: setup netlist layout merged
	test -f $(MODEL_RUN)/parameters.toml || signoff sim signoff/adc.toml model_sndr --corner ss_cold
	python3 -m model.plots $(MODEL_RUN)/parameters.toml doc

clean:
	rm -rf build

# symbols are made from the schematics' pins and committed beside them
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do xschem -q -x --no_x --rcfile xschem/xschemrc --command 'xschem make_symbol; xschem exit closewindow force' xschem/$$cell.sch; done

# drawn cells: Magic places and wires them, KLayout adds the layers that Magic leaves out and
# draws the pictures in doc/
DRAWN := bias stage1_opamp
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(DRAWN:%=build/layout/%.done)

# A stamp marks a GDS that went through the KLayout step too, so a GDS left by a bare Magic
# run is remade. CI's main job reads the GDS while the tests run, so it is not remade there.
build/layout/%.done: layout/%.tcl layout/devices.tcl layout/extblock.py layout/png.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.magic.log 2>&1 || (tail -20 build/layout/$*.magic.log; exit 1)
	@grep -q "No errors found" build/layout/$*.magic.log || (grep -A2 "DRC errors" build/layout/$*.magic.log; exit 1)
	klayout -b -r layout/extblock.py -rd gds=build/layout/$*.gds
	klayout -b -r layout/png.py -rd gds=build/layout/$*.gds -rd png=doc/layout_$*.png
	@touch $@

# Magic's extraction of the op-amp with its identical fingers merged into one device with m, for
# the converter's sign-off and the recorded runs
merged: build/merged/stage1_opamp.spice

build/merged/stage1_opamp.spice: build/layout/stage1_opamp.done build/xschem/stage1_opamp.spice layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/opamp.toml stage1_opamp
	python3 -m layout.merge_fingers build/extracted/stage1_opamp.spice $@

-include rtl/rtl.mk
include flow/flow.mk
