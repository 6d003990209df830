CELLS := cdac_array ccca_amp integrator cal_comparator
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
PYTHON := python3
CORNER := tt

.PHONY: all netlists rtl codes test whole signoff startup-offset crossed clean

all: netlists rtl codes

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem, so it gets a folder of its own
$(BUILD)/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

rtl: $(BUILD)/rtl/inucap_cosim.vvp

$(BUILD)/rtl/inucap_cosim.vvp: rtl/inucap_logic.sv benches/inucap_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

codes: $(BUILD)/codes/whole.hex

$(BUILD)/codes/whole.hex: benches/codes.py inucap/dsm.py
	PYTHONPATH=. $(PYTHON) benches/codes.py $(@D)

test: all
	$(PYTHON) -m pytest -q tests

whole: all
	signoff sim signoff/inucap.toml whole --corner $(CORNER)

signoff: all
	signoff run signoff/inucap.toml

# 5 mV in series with one CCCA input, both signs; the threshold shift needs the schematic's device names
startup-offset: all
	signoff sim signoff/inucap.toml startup --schematic --corner tt,ss_cold --at input_offset=0.005,-0.005 --samples 0 -j 2 --out $(BUILD)/signoff/startup-offset

# slow transistors with fast passives and the reverse, outside CI
crossed: all
	signoff sim benches/crossed.toml gain stability -j 2 --out $(BUILD)/signoff/crossed

clean:
	rm -rf $(BUILD)
