# Ullage thermal monitor

NGSPICE ?= ngspice
COSIM_DIR := build/cosim
RTL := rtl/sar_control.sv rtl/sar_cosim.sv

.PHONY: all cosim layout convert crossings test clean

all: cosim

# Verilator library for d_cosim
# vlnggen names its library after the first .v file. Given only .sv sources it
# writes a bare ".so", so it runs in a folder of its own and that file is renamed.
cosim: $(COSIM_DIR)/sar_cosim.so

$(COSIM_DIR)/sar_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module sar_cosim -Wno-fatal \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	mv $(COSIM_DIR)/.so $@

# drawn core, written to build/layout
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/draw_core.py build/layout

# error and noise model, known answers
.PHONY: model
model:
	python3 -m pytest -q tests/test_model.py

# typical conversion, printing the codes
convert: cosim
	signoff sim signoff/ullage.toml convert --corner tt

# SAR logic bench in Verilator and reset test in Icarus, in build/logic
.PHONY: logic
logic:
	python3 benches/logic_bench.py
	python3 benches/logic_reset.py

# SAR logic through the stock OpenROAD flow, in build/flow
.PHONY: flow
flow:
	python3 benches/logic_flow.py

# datasheet curves from the run folders of a whole sign-off run (RUN=build/...)
RUN ?= build/signoff/ullage
.PHONY: datasheet
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plot_datasheet.py $(RUN) --out doc

# block benches at the crossings of the specification's ranges, outside CI
crossings: cosim
	signoff run crossings/crossings.toml -j 3 --out build/crossings

# whole sign-off of every configuration, then the project's own tests
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: cosim layout
	status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=$$?; \
	done; \
	python3 -m pytest -q tests || status=$$?; \
	exit $$status

clean:
	rm -rf build
