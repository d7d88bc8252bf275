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

# Both configurations run at once and share the cores, three eighths to the drawn half side, whose
# three whole-circuit runs would otherwise start only after the whole circuit's last run. With a
# single core they run one after the other.
HALFSIDE_JOBS := $(shell echo $$(( $(JOBS) * 3 / 8 > 0 ? $(JOBS) * 3 / 8 : 1 )))
TIARECT_JOBS := $(shell echo $$(( $(JOBS) - $(HALFSIDE_JOBS) > 0 ? $(JOBS) - $(HALFSIDE_JOBS) : 1 )))
signoff: cosim layout
	mkdir -p build
	status=0; \
	if [ $(JOBS) -ge 2 ]; then \
		signoff run signoff/halfside.toml -j $(HALFSIDE_JOBS) > build/halfside.signoff.log 2>&1 & halfside=$$!; \
		signoff run signoff/tiarect.toml -j $(TIARECT_JOBS) || status=1; \
		wait $$halfside || status=1; \
		cat build/halfside.signoff.log; \
	else \
		signoff run signoff/tiarect.toml -j 1 || status=1; \
		signoff run signoff/halfside.toml -j 1 || status=1; \
	fi; \
	exit $$status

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
