# Newpeak build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test channel signoff sweep clean

all: rtl

# sequencer for ngspice's d_cosim
rtl: build/rtl/np_seq.vvp

build/rtl/np_seq.vvp: rtl/np_seq.sv tb/np_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# unit tests of the project's own measurement and model code
test:
	$(PYTHON) -m pytest -q tests

# the channel at the typical corner: gain, peaking time and ENC
channel: rtl
	$(SIGNOFF) sim signoff/newpeak.toml pulse --corner tt --samples 0
	$(SIGNOFF) sim signoff/newpeak.toml enc --corner tt --samples 0

# every check of every configuration
signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# input device sizing: series ENC against width and length at 400 uA
sweep:
	$(PYTHON) model/input_sweep.py --fingers 300,400,500,600,800,1000

clean:
	rm -rf build
