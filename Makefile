CELLS := cdac_array ccca_amp integrator cal_comparator
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
PYTHON := python3
CORNER := tt

.PHONY: all netlists rtl codes logic layout plot test whole signoff startup-offset crossed characterise comparator-mismatch cal-seeds cal-sweep switches pseudo-resistor model-params model-linearity model-spectrum model-cal-spread clean

all: netlists rtl codes logic layout

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem, so it gets a folder of its own
$(BUILD)/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

CODE_SETS := whole tone

rtl: $(CODE_SETS:%=$(BUILD)/rtl/inucap_cosim_%.vvp)

# one d_cosim image per code table, which is compiled into it
$(BUILD)/rtl/inucap_cosim_%.vvp: rtl/inucap_logic.sv benches/inucap_cosim.sv $(BUILD)/codes/%.svh
	@mkdir -p $(@D)
	iverilog -g2012 -DCODES='"$(BUILD)/codes/$*.svh"' -o $@ rtl/inucap_logic.sv benches/inucap_cosim.sv

CODE_FILES := $(foreach set,$(CODE_SETS),$(BUILD)/codes/$(set).svh $(BUILD)/codes/$(set).spice)

codes: $(CODE_FILES)

$(CODE_FILES) &: benches/codes.py inucap/dsm.py
	PYTHONPATH=. $(PYTHON) benches/codes.py $(BUILD)/codes

# the logic synthesized onto the kit's cells at tt, as a SPICE subcircuit for the whole testbench's power
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic: $(BUILD)/logic/inucap_logic.spice

$(BUILD)/logic/inucap_logic.json: rtl/inucap_logic.sv logic/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) RTL=rtl/inucap_logic.sv OUT=$(@D) yosys -q -l $(@D)/synth.log -c logic/synth.tcl
	@test -s $@

$(BUILD)/logic/inucap_logic.spice: $(BUILD)/logic/inucap_logic.json inucap/logic_netlist.py
	$(PYTHON) -m inucap.logic_netlist $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

layout: $(BUILD)/layout/cdac_array.gds

# the folder is emptied first, so that a failed run leaves no old layout behind
$(BUILD)/layout/cdac_array.gds: layout/cdac_array.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(abspath layout/cdac_array.tcl) < /dev/null > cdac_array.log 2>&1
	@test -s $@

# doc/cdac_array.png is committed and generated here
plot: $(BUILD)/layout/cdac_array.gds
	klayout -zz -rd gds=$< -rd png=doc/cdac_array.png -r layout/plot.py

test: all
	$(PYTHON) -m pytest -q tests

whole: all
	signoff sim signoff/inucap.toml whole --corner $(CORNER)

signoff: all
	signoff run signoff/inucap.toml

# 5 mV in series with one CCCA input, both signs; the threshold shift needs the schematic's device names
startup-offset: all
	signoff sim signoff/inucap.toml startup --schematic --corner tt,ss_cold --at input_offset=0.005,-0.005 --samples 0 -j 2 --out $(BUILD)/signoff/startup-offset

# transistors crossed against passives, supply and temperature, outside CI
CROSSED := ss_cold_low,ff_hot_high,sf_cold_high,fs_hot_low

crossed: all
	signoff sim signoff/crossed/cdac_array_crossed.toml array --corner $(CROSSED) -j 2 --out $(BUILD)/signoff/crossed_array
	signoff sim signoff/crossed/inucap_crossed.toml gain stability startup cal comparator integrator_tau --samples 0 --corner $(CROSSED) -j 2 --out $(BUILD)/signoff/crossed

# decks of the integrator and the comparator at the four corners, on two cores
CORNERS := tt,ss_hot,ff_cold,ss_cold
SIM := signoff sim signoff/inucap.toml -j 2

characterise: all
	$(SIM) integrator_tau comparator --corner $(CORNERS) --samples 0

comparator-mismatch: all
	$(SIM) comparator --corner $(CORNERS) --samples 30

cal-seeds: all
	$(SIM) cal --corner $(CORNERS) --samples 30

# the calibration between the corners, at each corner's process and passives
cal-sweep: all
	$(SIM) cal --corner $(CORNERS) --samples 0 --at vdd=1.71,1.8,1.89 --at temp=-20,27,85

# on-resistance of a 1.8 V transmission gate and of the 5 V switch near mid-supply, at ss_cold
switches:
	mkdir -p $(BUILD)/bench
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice ss\n' "$$PDK_ROOT" > $(BUILD)/bench/ss_header.spice
	cd benches && ngspice -b switch.sp | grep -E '^r_|rror'

# the pseudo-resistor pair against the junction leakage of a summing node, at 85 C and at tt, 27 C
PSEUDO_CASES := ss,85 tt,85 ff,85 tt,27

pseudo-resistor:
	mkdir -p $(BUILD)/bench
	for case in $(PSEUDO_CASES); do \
		printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n' "$$PDK_ROOT" $${case%,*} $${case#*,} \
			> $(BUILD)/bench/pseudo_header.spice; \
		echo "$${case%,*}, $${case#*,} C:"; \
		out=$$(cd $(BUILD)/bench && ngspice -b $(abspath benches/pseudo_resistor.sp) 2>&1); \
		echo "$$out" | grep -E '^(pair|long|leakage|margin)|rror'; \
		echo "$$out" | grep -q '^margin' || exit 1; \
	done

# long records of the real-number model, with the parameters of one model bench run at tt
MODEL_RUN := $(BUILD)/signoff/model-params
MODEL_PARAMS := $(MODEL_RUN)/spec/model/tt/model_1/model_values.svh
STUDY := PYTHONPATH=. $(PYTHON) -m inucap.model_study --params $(MODEL_PARAMS)

model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS): | all
	-signoff sim signoff/inucap.toml model --corner tt --out $(MODEL_RUN)
	@test -s $@

model-linearity: $(MODEL_PARAMS)
	$(STUDY) linearity --out $(BUILD)/model/linearity

model-spectrum: $(MODEL_PARAMS)
	$(STUDY) spectrum --out $(BUILD)/model/spectrum

model-cal-spread: $(MODEL_PARAMS)
	$(STUDY) cal-spread --out $(BUILD)/model/cal-spread

clean:
	rm -rf $(BUILD)

.PHONY: flow verif

# the stock OpenROAD flow on the logic, in a run folder of its own under build/flow
flow:
	$(PYTHON) flow/run.py

# reset test and the self-checking bench around the real-number model
verif:
	$(PYTHON) verif/run.py
