PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/jerboa_cal.vvp

.PHONY: all build test pytest signoff thresholds layout layout-picture clean

all: build
	signoff sim signoff/jerboa_iq.toml function --corner tt
	signoff sim signoff/jerboa_iq.toml startup --corner tt

build: $(VVP)

$(VVP): rtl/jerboa_cal.sv rtl/jerboa_cal_cosim.sv rtl/jerboa_cal_thresholds.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I rtl -s jerboa_cal_cosim -o $@ rtl/jerboa_cal_cosim.sv rtl/jerboa_cal.sv

thresholds:
	$(PYTHON) scripts/thresholds.py

# klayout.db draws the core; the script also rewrites layout/vco_core_wells.spice
layout:
	$(LAYOUT_PYTHON) layout/vco_core.py

layout-picture: layout
	$(LAYOUT_PYTHON) layout/vco_core.py --picture doc/vco_core_layout.png

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
