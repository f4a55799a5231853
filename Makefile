CELLS := input_switch stage1_dac stage1_comparator stage1_opamp stage2_dac stage2_comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlist cosim symbols test ramp clean layout

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the main job: the whole converter on a ramp at typical, 10 MS/s
RAMP_RUN := build/signoff/adc.sim.converter_ramp/spec/converter_ramp/tt_speed_1.0
ramp: setup netlist cosim
	signoff sim signoff/adc.toml converter_ramp --corner tt --at speed=1
	python3 -m measure.ramp_plot $(RAMP_RUN)/codes.txt build/ramp_tt.png
	@echo "plot: build/ramp_tt.png"

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: setup netlist cosim layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test
	for config in $(CONFIGURATIONS); do signoff run $$config || exit 1; done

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
layout: $(DRAWN:%=build/layout/%.gds)

# always remade (seconds), so a GDS from a bare Magic run never skips the KLayout step
build/layout/%.gds: layout/%.tcl layout/extblock.py layout/png.py FORCE
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.magic.log 2>&1 || (tail -20 build/layout/$*.magic.log; exit 1)
	@grep -q "No errors found" build/layout/$*.magic.log || (grep -A2 "DRC errors" build/layout/$*.magic.log; exit 1)
	klayout -b -r layout/extblock.py -rd gds=$@
	klayout -b -r layout/png.py -rd gds=$@ -rd png=doc/layout_$*.png

FORCE:

-include rtl/rtl.mk
