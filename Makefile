VENV := build/venv
PYTHON := $(VENV)/bin/python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/jerboa_cal.vvp

# The benches' own scripts run as python3, so the environment goes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv test pytest signoff thresholds layout layout-picture datasheet crossings mismatch clean

all: build venv layout
	signoff sim signoff/jerboa_iq.toml function --corner tt
	signoff sim signoff/jerboa_iq.toml startup --corner tt

build: $(VVP)

venv: $(VENV)/installed

# A distribution's python3 refuses pip installs into the system, so the packages go into a virtual environment.
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(VVP): rtl/jerboa_cal.sv rtl/jerboa_cal_cosim.sv rtl/jerboa_cal_thresholds.svh
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -I rtl -s jerboa_cal_cosim -o $@ rtl/jerboa_cal_cosim.sv rtl/jerboa_cal.sv

thresholds: venv
	$(PYTHON) scripts/thresholds.py

# klayout.db draws the core; the script also rewrites layout/vco_core_wells.spice
layout:
	$(LAYOUT_PYTHON) layout/vco_core.py

layout-picture: layout
	$(LAYOUT_PYTHON) layout/vco_core.py --picture doc/vco_core_layout.png

# pytest needs one core for under a minute, so it runs beside the sign-off.
test: build venv
	$(MAKE) -j2 --output-sync=target pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side to share the cores; each one's output is printed whole when all are done.
signoff: build venv layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || failed=1; \
	done; \
	exit $$failed

# DATASHEET
# The table and curves of doc/datasheet.rst from one signoff run, named by RUN_NAME
RUN_FOLDER ?= build/signoff

datasheet: venv
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the run, for example RUN_NAME='fresh-clone .ci/run of commit abc1234'"; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN_FOLDER) --name "$(RUN_NAME)"

clean:
	rm -rf build

# CROSSINGS AND MISMATCH (outside CI)
CROSSINGS := ss_cold_low,ff_hot_3v0_low,ff_hot_3v0_high,ff_cold_high,ss_hot_3v6_high

crossings: build venv layout
	signoff sim crossings/jerboa_iq.toml function band ldo_loop ldo_startup --corner $(CROSSINGS) --out build/crossings
	signoff sim crossings/jerboa_iq.toml startup --corner ff_hot_3v0_low --out build/crossings_startup

mismatch: build venv layout
	signoff sim signoff/jerboa_iq.toml quadrature --corner tt --samples 100 --out build/mismatch
