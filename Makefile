# Gisamp build and checks

PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/rtl/sar_cosim.vvp
CORNER ?= typical

.PHONY: all cosim unit signoff test channel bench clean

all: cosim

# Sequencer for the channel testbench
$(COSIM): rtl/sar_sequencer.sv benches/sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

cosim: $(COSIM)

# Unit tests of the measurement and calibration code
unit:
	$(PYTHON) -m pytest -v tests

# Whole sign-off run, every bench at every corner
signoff: cosim
	signoff run signoff/gisamp.toml

test: unit signoff

# One bench at one corner while designing, e.g. make bench BENCH=bandwidth CORNER=slow_hot
BENCH ?= channel
bench: cosim
	signoff sim signoff/gisamp.toml $(BENCH) --corner $(CORNER)

channel: cosim
	signoff sim signoff/gisamp.toml channel --corner typical

clean:
	rm -rf $(BUILD)
