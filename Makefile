# tiarect build and test entry points
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= 8
COSIM := build/cosim/mode_controller.vvp
RTL := rtl/mode_controller.sv rtl/mode_controller_cosim.sv

.PHONY: all cosim test pytest signoff sim clean

all: cosim

cosim: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s mode_controller_cosim -o $@ $(RTL)

pytest:
	$(PYTHON) -m pytest

signoff: cosim
	signoff run signoff/tiarect.toml -j $(JOBS)

test: cosim pytest signoff

sim: cosim
	signoff sim signoff/tiarect.toml rectifier --corner tt --at rload=50,500

clean:
	rm -rf build
