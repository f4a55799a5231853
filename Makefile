CELLS := input_switch stage1_dac stage1_comparator stage1_opamp stage2_dac stage2_comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist cosim test signoff clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

clean:
	rm -rf build

# symbols are made from the schematics' pins and committed beside them
symbols:
	@mkdir -p $(HOME)/.xschem
	for cell in $(CELLS); do xschem -q -x --no_x --rcfile xschem/xschemrc --command 'xschem make_symbol; xschem exit closewindow force' xschem/$$cell.sch; done

-include rtl/rtl.mk
