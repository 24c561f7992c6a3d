# Newpeak build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl test channel signoff sweep shaper-ideal clean

all: rtl

# Python packages that the model, the tests and the bench scripts import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# sequencer for ngspice's d_cosim
rtl: build/rtl/np_seq.vvp

build/rtl/np_seq.vvp: rtl/np_seq.sv tb/np_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# unit tests of the project's own measurement and model code
test: setup
	$(PYTHON) -m pytest -q tests

# the channel at the typical corner: gain, peaking time and ENC
channel: setup rtl
	$(SIGNOFF) sim signoff/newpeak.toml pulse --corner tt --samples 0
	$(SIGNOFF) sim signoff/newpeak.toml enc --corner tt --samples 0

# every check of every configuration
signoff: setup rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# input device sizing: series ENC against width and length at 400 uA
sweep: setup
	$(PYTHON) model/input_sweep.py --fingers 300,400,500,600,800,1000

# the shaper's passive network with ideal amplifiers, at the kit R and C of
# each corner (tests/cases/shaper_ideal.spice; outside CI)
IDEAL_CORNERS := tt:tt:27 ss_cold:hh:-20 ss_hot:ll:85 ff_hot:ll:85
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

shaper-ideal:
	mkdir -p build/shaper_ideal
	@for entry in $(IDEAL_CORNERS); do \
	  corner=$${entry%%:*}; rest=$${entry#*:}; lib=$${rest%%:*}; temp=$${rest#*:}; \
	  deck=build/shaper_ideal/$$corner.spice; \
	  printf '* shaper network, ideal amplifiers, %s\n.lib %s %s\n.temp %s\n.include tests/cases/shaper_ideal.spice\n' \
	    $$corner $(KIT_LIB) $$lib $$temp > $$deck; \
	  echo "shaper-ideal $$corner (kit R and C: $$lib, $$temp C)"; \
	  ngspice -b $$deck > build/shaper_ideal/$$corner.log 2>&1 || exit 1; \
	  grep -E '^ideal_' build/shaper_ideal/$$corner.log || exit 1; \
	done

clean:
	rm -rf build
