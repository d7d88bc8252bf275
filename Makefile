# tiarect build and test entry points
SHELL := /bin/bash
PYTHON ?= python3
# An oversubscribed run is slower than a queued one, so never more simulations than cores.
JOBS ?= $(shell nproc)
COSIM := build/cosim/mode_controller.vvp
RTL := rtl/mode_controller.sv rtl/mode_controller_cosim.sv
RUNS := build/signoff/tiarect/spec
LABEL := signoff run, tt, schematic

.PHONY: all cosim layout test pytest signoff sim plots crossings startup-zero clean

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s mode_controller_cosim -o $@ $(RTL)

# drawn half side, GDS only under build/
layout:
	klayout -b -r layout/halfside.py

pytest:
	$(PYTHON) -m pytest

# every configuration in signoff/, the whole circuit first; a failed one does not stop the next
CONFIGS := signoff/tiarect.toml $(filter-out signoff/tiarect.toml %.limits.toml,$(wildcard signoff/*.toml))
signoff: cosim layout
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

test: cosim layout pytest signoff

sim: cosim
	signoff sim signoff/tiarect.toml rectifier --corner tt --at rload=50,500

# every block bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := $(shell awk -F'"' '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name/ {print $$2; bench = 0}' benches/crossings.toml)
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
crossings:
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) \
		--out build/crossings/signoff | tee build/crossings/figures.txt

# recorded start-up from V_O = 0 at 50 ohm and the slow corner, outside CI (about two hours)
startup-zero: cosim
	signoff sim benches/startup_zero.toml startup_zero --corner slow --at rload=50 -j 1 \
		--out build/startup_zero | tee build/startup_zero.txt

# datasheet curves from the typical-corner runs of `make test`
plots:
	$(PYTHON) -m measure.plots doc/img --label "$(LABEL)" \
		--rectifier $(RUNS)/rectifier/tt_rload_50 $(RUNS)/rectifier/tt_rload_500 --testmode $(RUNS)/testmode/tt \
		--model $(RUNS)/model/tt --model-check $(RUNS)/model_check/tt

clean:
	rm -rf build
