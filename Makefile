# hipramp

BUILD := build
CONTROLLER := $(BUILD)/hipramp_ctrl.vvp
CONFIG := signoff/hipramp.toml
SIZE_EVALUATIONS := 25
SIZE_SPEEDUP_EVALUATIONS := 4

.PHONY: all sim size test logic signoff rules crossings clean

all: $(CONTROLLER) layout extract gates

# controller for d_cosim
$(CONTROLLER): rtl/hipramp_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# one typical conversion of 0.55 V after the trim search
sim: $(CONTROLLER) extract
	tclsh tools/sim.tcl $(CONFIG) tt 0.55

# op-amp sizing over the three corners
# One evaluation takes about 50 s on three workers, so the default run of 25
# with its 4-evaluation speedup check takes about half an hour.
size:
	tclsh sizing/size.tcl --workers 3 --evaluations $(SIZE_EVALUATIONS) --speedup-evaluations $(SIZE_SPEEDUP_EVALUATIONS)

# Tcl tests
test: $(CONTROLLER)
	tclsh tests/run.tcl

# logic bench of the controller around the model, in Icarus
logic: $(BUILD)/hipramp_logic_tb.vvp
	vvp -n $<

$(BUILD)/hipramp_logic_tb.vvp: rtl/hipramp_ctrl.sv model/hipramp_model.sv tb/hipramp_logic_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# full sign-off run
signoff: all
	signoff run -j 3 $(CONFIG)
	signoff run -j 3 signoff/ramp_core.toml

# LU.b and wide-metal spacing on the drawn ramp core
rules:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE, the Python with the klayout module, is not set"; exit 2; }
	$(PYTHON_EXE) layout/rules.py $(BUILD)/layout/ramp_core.gds ramp_core

# shortest block benches at the corner crossings, outside CI
crossings: $(CONTROLLER) extract
	tclsh benches/crossings.tcl

# ramp core GDS from the layout scripts
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout extract png
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE, the Python with the klayout module, is not set"; exit 2; }
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ramp_core.tcl </dev/null
	@test -s $(LAYOUT)/ramp_core.gds || { echo "layout: Magic wrote no ramp_core.gds"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/ramp_core.gds

clean:
	rm -rf $(BUILD)

# extracted core for the converter's benches: Magic's netlist through signoff,
# then its unit fingers merged into the devices of the schematic
EXTRACTED := $(BUILD)/extracted
extract: layout
	signoff extract signoff/ramp_core.toml ramp_core
	@test -s $(EXTRACTED)/ramp_core.spice || { echo "extract: signoff wrote no ramp_core.spice"; exit 1; }
	tclsh tools/merge_extracted.tcl $(EXTRACTED)/ramp_core.spice $(EXTRACTED)/ramp_core_merged.spice

# controller gate netlist in SPICE, from the OpenROAD flow
# The folders of an earlier run are removed first, because the flow skips
# every step whose results are newer than its inputs.
FLOW := $(BUILD)/flow
FLOW_RESULTS := $(FLOW)/results/ihp-sg13g2/hipramp_ctrl/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
GATES := $(BUILD)/ctrl/hipramp_ctrl_gates.spice

.PHONY: gates
gates:
	@test -n "$(FLOW_HOME)" || { echo "gates: FLOW_HOME, the OpenROAD flow folder, is not set"; exit 2; }
	@for tool in openroad yosys; do command -v $$tool >/dev/null || { echo "gates: $$tool is not on the path"; exit 2; }; done
	rm -rf $(addprefix $(FLOW)/,results logs reports objects)
	mkdir -p $(FLOW) $(dir $(GATES))
	cd $(FLOW) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(abspath $(FLOW)) NUM_CORES=2 \
		OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v yosys) finish
	tclsh tools/gate_spice.tcl $(FLOW_RESULTS)/6_final.v $(STDCELL_SPICE) $(GATES)

# layout plot for the documentation, from the built GDS
png:
	@test -s $(LAYOUT)/ramp_core.gds || { echo "png: run make layout first"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/ramp_core.gds doc/ramp_core_layout.png 900

# datasheet plots from a run folder of the adc bench, for example
# RUN=build/signoff/hipramp/spec/adc/tt (gnuplot, Debian package gnuplot-nox)
PLOT := tclsh doc/plots/datasheet_plots.tcl

.PHONY: plots
plots:
	@test -n "$(RUN)" || { echo "plots: give RUN, a run folder of the adc bench"; exit 2; }
	$(PLOT) transfer $(RUN) doc/transfer_inl.png $(if $(SWEEP),--sweep $(SWEEP))
	$(PLOT) dnl $(RUN) doc/dnl.png
	$(PLOT) spectrum $(RUN) doc/spectrum.png
	$(PLOT) wakeup $(RUN) doc/wakeup.png
