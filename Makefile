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

# full sign-off run, one configuration after another
signoff: all
	@for config in $$(tclsh tools/ci_plan.tcl signoff); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# LU.b and wide-metal spacing on every drawn block
rules:
	@test -n "$(PYTHON_EXE)" || { echo "rules: PYTHON_EXE, the Python with the klayout module, is not set"; exit 2; }
	@status=0; for block in $(DRAWN); do \
		$(PYTHON_EXE) layout/rules.py $(BUILD)/layout/$$block.gds $$block || status=1; \
	done; exit $$status

# shortest block benches at the corner crossings, outside CI
crossings: $(CONTROLLER) extract
	tclsh benches/crossings.tcl

# GDS of the drawn blocks from the layout scripts
# Each block is drawn in a folder of its own, so one block can be redrawn
# (make layout-comparator) while the others stay.
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ramp_core bias sampler comparator

.PHONY: layout extract png
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE, the Python with the klayout module, is not set"; exit 2; }
	@test -f layout/$*.tcl || { echo "layout: no layout script layout/$*.tcl"; exit 2; }
	rm -rf $(LAYOUT)/$* $(LAYOUT)/$*.gds
	mkdir -p $(LAYOUT)/$*
	cd $(LAYOUT)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	@test -s $(LAYOUT)/$*/$*.gds || { echo "layout: Magic wrote no $*.gds"; exit 1; }
	cp $(LAYOUT)/$*/$*.gds $(LAYOUT)/$*.gds
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/$*.gds

clean:
	rm -rf $(BUILD)

# extracted blocks for the converter's benches: Magic's netlist through
# signoff, then its unit fingers merged into the devices of the schematic
EXTRACTED := $(BUILD)/extracted
extract: layout
	@for block in $(DRAWN); do \
		echo "signoff extract signoff/$$block.toml $$block"; \
		signoff extract signoff/$$block.toml $$block || exit 1; \
		test -s $(EXTRACTED)/$$block.spice || { echo "extract: signoff wrote no $$block.spice"; exit 1; }; \
		tclsh tools/merge_extracted.tcl $(EXTRACTED)/$$block.spice $(EXTRACTED)/$${block}_merged.spice || exit 1; \
	done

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

# layout plots for the documentation, from the built GDS
png:
	@for block in $(DRAWN); do \
		test -s $(LAYOUT)/$$block.gds || { echo "png: run make layout first"; exit 1; }; \
		$(PYTHON_EXE) tools/layout_png.py $(LAYOUT)/$$block.gds doc/$${block}_layout.png 900 || exit 1; \
	done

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
