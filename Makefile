# hilo-corner. Two commands on a fresh machine:
#   make lib   - venv, install, characterise the default sample, write every model under build/
#   make test  - the same if needed, then the pytest suite that is the CI check
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# The sample characterised: .ci/run passes config/ci.toml, small enough for 2 cores within the hour.
SAMPLE ?= config/spine.toml
BUILD ?= build
HC := $(BIN)/hilo-corner --sample $(SAMPLE)
JOBS ?= $(shell nproc)
DECODER := tests/cases/decoder2to4.v

.PHONY: lib tools models test report samples clean
# A recipe that fails leaves no target behind (the tool writes through temp files; this covers the rest).
.DELETE_ON_ERROR:

lib: tools $(BUILD)/model.json
	$(MAKE) -j$(JOBS) models

# libngspice, magic, yosys, sta, iverilog and PDK_ROOT, each missing one named before any work.
tools: $(VENV)/.installed
	$(HC) tools

# Two pytest processes (pytest-xdist), each given whole test files, so a module's fixtures are built once: while one
# waits on a single-threaded step (Yosys, OpenSTA, Icarus, a fit, a copy of the package) the other uses the second
# core. Each ngspice pool still sizes itself by the cores this run may use. TEST_WORKERS=0 runs in one process.
TEST_WORKERS ?= 2
test: lib
	HILO_BUILD=$(BUILD) HILO_SAMPLE=$(SAMPLE) $(BIN)/python -m pytest -q --durations=15 -n $(TEST_WORKERS) --dist loadfile

report: lib
	$(HC) --build $(BUILD) report -o reports/regions.md --model-points tests/cases/model_points.toml

# Two committed Liberty samples, named <corner>__<cell>.lib; tests/test_samples.py keeps them current.
SAMPLE_FILES := tt_025C_1v80/sky130_fd_sc_hd__inv_1 tt_n30C_0v43/sky130_fd_sc_hd__nand2_1
samples: lib
	mkdir -p samples
	$(foreach f,$(SAMPLE_FILES),cp $(BUILD)/lib/$(f).lib samples/$(subst /,__,$(f)).lib;)

$(VENV)/.installed: pyproject.toml constraints.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -c constraints.txt -e .
	touch $@

SOURCES := $(wildcard hilo_corner/*.py hilo_corner/*/*.py hilo_corner/decks/*.j2) $(SAMPLE)
# characterise leaves model.json as it was when runs and fitting code are unchanged: touch it for make; margins
# measures how far past its grid a refitted model may be written, where the sample asks (measure_margins)
$(BUILD)/model.json: $(VENV)/.installed $(SOURCES)
	$(HC) --build $(BUILD) characterise --jobs $(JOBS)
	$(HC) --build $(BUILD) margins --jobs $(JOBS)
	touch $@

# Corners and cells come from the sample, through the fragment `characterise` writes.
-include $(BUILD)/corners.mk

define corner_rules
$(BUILD)/lib/$(1)/%.lib: $(BUILD)/model.json
	$(HC) --build $(BUILD) liberty --cell $$* --vdd $(VDD_$(1)) --temp $(TEMP_$(1)) -o $$@
$(BUILD)/lib/$(1).lib: $(foreach cell,$(CELLS),$(BUILD)/lib/$(1)/$(cell).lib)
	$(HC) --build $(BUILD) merge --vdd $(VDD_$(1)) --temp $(TEMP_$(1)) -o $$@ $$^
$(BUILD)/verilog/$(1).v: $(BUILD)/model.json
	$(HC) --build $(BUILD) verilog --vdd $(VDD_$(1)) --temp $(TEMP_$(1)) -o $$@
$(BUILD)/decoder/$(1).v: $(BUILD)/lib/$(1).lib $(DECODER)
	$(HC) --build $(BUILD) map --design $(DECODER) --liberty $$< --top decoder2to4 -o $$@
$(BUILD)/decoder/$(1).sdf: $(BUILD)/decoder/$(1).v
	$(HC) --build $(BUILD) sdf --netlist $$< --top decoder2to4 --vdd $(VDD_$(1)) --temp $(TEMP_$(1)) -o $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

models: $(foreach c,$(CORNERS),$(BUILD)/lib/$(c).lib $(BUILD)/verilog/$(c).v $(BUILD)/decoder/$(c).sdf)

clean:
	rm -rf $(BUILD)
