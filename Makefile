# tiarect build and test entry points
SHELL := /bin/bash
PYTHON ?= python3
# Nine whole-circuit runs share eight cores better than two waves of them do.
JOBS ?= 12
COSIM := build/cosim/mode_controller.vvp
RTL := rtl/mode_controller.sv rtl/mode_controller_cosim.sv
SIM_RUNS := build/signoff/tiarect.sim.rectifier/spec/rectifier

.PHONY: all cosim layout test pytest signoff sim plots clean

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

signoff: cosim
	signoff run signoff/tiarect.toml -j $(JOBS)

test: cosim pytest signoff

sim: cosim
	signoff sim signoff/tiarect.toml rectifier --corner tt --at rload=50,500

# datasheet curves from the runs of make sim
plots:
	$(PYTHON) -m measure.plots $(SIM_RUNS)/tt_rload_50 $(SIM_RUNS)/tt_rload_500 doc/img

clean:
	rm -rf build
