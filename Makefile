# Gisamp build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
BUILD := build
COSIM := $(BUILD)/rtl/sar_cosim.vvp
CORNER ?= typical

.PHONY: all setup cosim layout pictures plots unit signoff test channel bench crossings convergence lint logic logic-reset logic-bench flow clean

all: cosim layout

# Tools and Python packages, installed where missing
setup:
	scripts/install.sh

# Sequencer for the channel testbench
$(COSIM): rtl/sar_sequencer.sv benches/sar_cosim.sv | setup
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

cosim: $(COSIM)

# Lint of the sequencer
lint: setup
	verilator --lint-only -Wall rtl/sar_sequencer.sv

# Reset test of the sequencer in Icarus, printing unknown_outputs
# The figures judge the sequencer, and these targets fail only when a test cannot run or stops early.
LOGIC_RESET := $(BUILD)/rtl/sequencer_reset.vvp
$(LOGIC_RESET): rtl/sar_sequencer.sv benches/sequencer_reset.sv | setup
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic-reset: $(LOGIC_RESET)
	vvp -n $(LOGIC_RESET)

# Logic bench of the sequencer around the channel model in Icarus, printing failures
# The model takes its ideal parameters, so the bench's own arithmetic gives every code.
LOGIC_BENCH := $(BUILD)/rtl/sequencer_bench.vvp
$(LOGIC_BENCH): rtl/sar_sequencer.sv model/gisamp_analog.sv model/gisamp_model.sv benches/sequencer_bench.sv | setup
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic-bench: $(LOGIC_BENCH)
	vvp -n $(LOGIC_BENCH) +gisamp_params=model/ideal.params

# Both sequencer checks, as the sign-off bench runs them
logic: logic-reset logic-bench

# Drawn cells from their klayout.db scripts
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := $(patsubst layout/%.py,$(BUILD)/layout/%.gds,$(wildcard layout/*.py))
$(BUILD)/layout/%.gds: layout/%.py | setup
	mkdir -p $(dir $@)
	GDS=$@ KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<

layout: $(LAYOUTS)

# Layout pictures in doc/, committed with this rule as their generator
pictures: layout
	for gds in $(LAYOUTS); do \
		GDS=$$gds PNG=doc/$$(basename $$gds .gds)_layout.png KLAYOUT_PATH=$(KLAYOUT_PATH) \
			klayout -zz -r scripts/render_layout.py; \
	done

# Datasheet plots in doc/ from the last sign-off run, committed with this rule as their generator
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install matplotlib
	$(PYTHON) scripts/datasheet_plots.py

# Unit tests of the measurement and calibration code
unit: setup
	$(PYTHON) -m pytest -v tests

# Whole sign-off run, every configuration, every bench at every corner
# Each configuration runs even after another failed, and the target fails at the end.
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
signoff: setup cosim layout
	@status=0; for config in $(RUNS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: unit lint signoff

# One bench at one corner while designing, e.g. make bench BENCH=bandwidth CORNER=slow_hot
BENCH ?= channel
bench: setup cosim layout
	signoff sim signoff/gisamp.toml $(BENCH) --corner $(CORNER)

channel: setup cosim layout
	signoff sim signoff/gisamp.toml channel --corner typical

# Crossed corners of the short testbenches, outside the sign-off run
crossings: setup cosim layout
	scripts/crossings.sh

# Benches rerun with reltol and chgtol tightened, outside the sign-off run
# The copies and runs go to build/convergence, e.g. make convergence CONVERGENCE="--benches noise --corners fast_hot"
CONVERGENCE ?=
convergence: setup cosim layout
	$(PYTHON) scripts/convergence.py $(CONVERGENCE)

# SAR sequencer through the stock flow, into FLOW_RUN
# The flow's own work folders and logs go there, and the figures to stdout.
FLOW_RUN ?= $(BUILD)/flow
flow: setup
	flow/sequencer_flow.sh $(FLOW_RUN)

clean:
	rm -rf $(BUILD)
