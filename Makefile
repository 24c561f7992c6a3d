# Newpeak build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl test channel signoff sweep crossings shaper-ideal bias-dead-start clean layout layout-plot area pole-zero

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

# drawn CSA core: Magic writes the device cells, the script places and wires
# them; the extraction's parallel fingers are merged so that benches run fast.
# A layout that does not match leaves no merged netlist, and sign-off fails.
layout: build/gds/np_csa.gds
	rm -f build/extracted/np_csa_merged.spice
	$(SIGNOFF) extract layout/extract.toml np_csa && $(PYTHON) layout/merge_fingers.py \
	  || echo "layout: np_csa does not match its schematic; no merged netlist"

build/gds/np_csa.gds: layout/np_csa.py layout/devices.tcl netlist/np_csa.spice
	$(KLAYOUT_PYTHON) layout/np_csa.py

# plot of the drawn core for the datasheet
layout-plot: build/gds/np_csa.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/np_csa.gds build/np_csa_layout.png
	$(PYTHON) doc/caption.py build/np_csa_layout.png doc/np_csa_layout.png --command "make layout-plot"

# unit tests of the project's own measurement and model code
test: setup
	$(PYTHON) -m pytest -q tests

# the merged extraction of the drawn core, which every channel bench simulates
EXTRACTED := build/extracted/np_csa_merged.spice

$(EXTRACTED): build/gds/np_csa.gds layout/extract.toml layout/merge_fingers.py
	$(SIGNOFF) extract layout/extract.toml np_csa
	$(PYTHON) layout/merge_fingers.py

# the channel at the typical corner: gain, peaking time and ENC, on the
# drawn core that it builds first
channel: setup rtl $(EXTRACTED)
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

# each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: setup
	$(PYTHON) bench/crossings.py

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

# np_bias's tracking core forced off with the CSA reference running: the
# start-up must bring it up (tests/cases/bias_dead_core.spice; outside CI)
bias-dead-start:
	mkdir -p build/bias_dead_start
	@for corner in tt ss ff; do \
	  deck=build/bias_dead_start/$$corner.spice; \
	  printf '* np_bias dead core, %s\n.lib %s %s\n.include tests/cases/bias_dead_core.spice\n' \
	    $$corner $(KIT_LIB) $$corner > $$deck; \
	  echo "bias-dead-start $$corner"; \
	  ngspice -b $$deck > build/bias_dead_start/$$corner.log 2>&1 || { tail -5 build/bias_dead_start/$$corner.log; exit 1; }; \
	  grep -E '^dead_start_' build/bias_dead_start/$$corner.log || exit 1; \
	done

clean:
	rm -rf build

# ---- Datasheet ----

.PHONY: datasheet

# plots and tables of doc/datasheet.md from one sign-off run: RUN is its newpeak
# folder (np_csa's is read beside it, or from CSA_RUN) and LABEL names the run
RUN ?= build/signoff/newpeak
LABEL ?=

datasheet: setup
	$(PYTHON) doc/datasheet.py "$(RUN)" --label "$(LABEL)" $(if $(CSA_RUN),--csa-run "$(CSA_RUN)")

# ---- Sequencer: testbench, reset test and OpenROAD flow ----

.PHONY: seq flow

# testbench and reset test in Icarus, on the RTL and on its kit gates
seq:
	$(PYTHON) tb/run_seq.py bench --out build/seq/bench
	$(PYTHON) tb/run_seq.py reset --out build/seq/reset

# the stock OpenROAD flow from a clean folder: routing and slack at both
# corners; the flow's own picture of the routed block, shrunk, goes to the datasheet
flow:
	rm -rf build/flow
	$(PYTHON) flow/seq_flow.py --out build/flow
	$(PYTHON) doc/caption.py build/flow/reports/sky130hd/np_seq/base/final_all.webp.png \
	  doc/np_seq_layout.png --command "make flow" --width 560

# ---- Area and the pole-zero tail on silicon ----

# each block's device area and MIM capacitance from the netlists, and a drawn
# block's bounding box from its GDS (rules in model/area.py)
area: setup
	$(PYTHON) model/area.py

# the pole-zero tail at -20 and 85 C with the kit's temperature coefficients
# of Rf's and Rpz's bodies (model/pole_zero.py)
pole-zero: setup
	$(PYTHON) model/pole_zero.py

# ---- Channel model ----
.PHONY: model model-sweeps

# the channel model beside the transistor .noise at the typical corner
model: setup
	$(SIGNOFF) sim signoff/newpeak.toml model --corner tt --samples 0

# ENC against detector capacitance and peaking time at tt and ss_hot, model
# and transistor points (outside CI, about 15 minutes):
# doc/enc_vs_cdet.csv, doc/enc_vs_peaking.csv and their plots
model-sweeps: setup
	$(PYTHON) model/sweeps.py
