CONFIG := signoff/tokdietherm.toml
RTL    := rtl/tdt_ctrl.sv
BUILD  := build/rtl
PYTHON ?= python3

.PHONY: all rtl model gds layout-png accuracy accuracy-samples conversion test packets crossings signoff pending clean

all: rtl model gds

rtl: $(BUILD)/tdt_ctrl.vvp $(BUILD)/tdt_ctrl_129.vvp

# Full 1,024-cycle control, and a 129-cycle copy for the truncated transistor conversion
$(BUILD)/tdt_ctrl.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

$(BUILD)/tdt_ctrl_129.vvp: $(RTL)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Ptdt_ctrl.CYCLES=129 -o $@ $<

# Real-number model of the analog top with the control, as the accuracy bench runs it
MODEL_SOURCES := $(RTL) model/tdt_analog_model.sv benches/accuracy_tb.sv

model: build/model/accuracy_tb.vvp build/model/accuracy_tb_129.vvp

build/model/accuracy_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# 129 cycles, as the truncated transistor conversion that the agreement bench compares it with
build/model/accuracy_tb_129.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -Paccuracy_tb.CYCLES=129 -o $@ $(MODEL_SOURCES)

# Accuracy of the typical part without mismatch, model fed from the transistor runs of the whole channel and
# the comparator's block run, and the reading constants fitted to it (trim/reading.toml keeps them)
accuracy: model
	signoff sim $(CONFIG) accuracy --corner tt --samples 0 -j 1 --out build/accuracy_typical
	$(PYTHON) benches/accuracy.py --fit build/accuracy_typical/spec/accuracy/tt/accuracy_tables.txt \
	    build/accuracy_typical/spec/accuracy/tt/model_plusargs.txt

# Every corner with its 24 mismatch samples, as the locked rows ask, three runs at a time
accuracy-samples: model
	signoff sim $(CONFIG) accuracy -j 3 --out build/accuracy_samples

# Self-checking bench of the control around the model, compiled in its own run folder
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/logic

# Reset test of the control in Icarus, and its OpenROAD flow to a routed design under build/flow
.PHONY: reset flow
reset:
	$(PYTHON) benches/reset.py $(RTL)

flow:
	bash flow/run_flow.sh

# Drawn core from its klayout.db script; the kit's pnp cell is read at build time
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

gds: build/gds/tdt_core.gds

build/gds/tdt_core.gds: layout/tdt_core.py
	$(LAYOUT_PYTHON) layout/tdt_core.py $@

# Picture of the drawn core in doc/, committed beside its script
layout-png: build/gds/tdt_core.gds
	$(LAYOUT_PYTHON) layout/tdt_core_png.py build/gds/tdt_core.gds doc/tdt_core_layout.png

# Datasheet plots from the run folders of `signoff run` (SPEC is its spec folder): trimmed error of every
# accuracy run (model), the wake-up and the PTAT loop's gain and phase at tt (extracted core)
SPEC ?= build/signoff/tokdietherm/spec

.PHONY: plots
plots:
	$(PYTHON) doc/plot_figures.py accuracy $(SPEC)/accuracy doc/accuracy_trimmed.png
	$(PYTHON) doc/plot_figures.py wakeup $(SPEC)/wakeup/tt doc/wakeup.png
	$(PYTHON) doc/plot_figures.py ptat_loop $(SPEC)/ptat_loop/tt doc/ptat_loop.png

# Supply bench at ss_cold and ff_hot, -40 C, over 8 fixed-seed mismatch samples each, two runs at a time
.PHONY: supply-mismatch
supply-mismatch: gds
	signoff sim mismatch/tokdietherm_supply_mismatch.toml supply -j 2 --out build/supply_mismatch

# Integrator bench over 5 fixed-seed mismatch samples at each corner, two runs at a time
.PHONY: integrator-mismatch
integrator-mismatch: gds
	signoff sim mismatch/tokdietherm_integrator_mismatch.toml integrator -j 2 --out build/integrator_mismatch

# Typical conversion of the whole channel on transistors
conversion: rtl
	signoff sim $(CONFIG) conversion --corner tt

# The same conversion against the model fed from block runs at tt, 27 C
.PHONY: agreement
agreement: rtl model gds
	signoff sim $(CONFIG) agreement --corner tt --out build/agreement

# Packet settling of front end and integrator at ss_cold, -40 and 30 C
packets: rtl
	signoff sim $(CONFIG) packets --corner ss_cold --at temp=-40,30

# Each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI
CROSSINGS := wakeup ptat_loop ota_loop integrator comparator phases packets powerdown

crossings:
	signoff sim crossings/tokdietherm_crossings.toml $(CROSSINGS) -j 3 --out build/crossings

test: rtl gds
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
