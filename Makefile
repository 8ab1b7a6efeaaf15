# Seltap: set-up, tests and sign-off
PYTHON ?= python3
CONFIG = signoff/seltap.toml
# the supply bench's window, as its post script in the configuration has it
SUPPLY_WINDOW = --start 1e-6 --stop 2e-6
APT_TOOLS = ngspice:ngspice iverilog:iverilog vvp:iverilog

.PHONY: deps test pytest signoff conversion cosim steps floor supply_code0

# tools from Debian where the machine lacks them, Python packages from PyPI
deps:
	@missing=""; for pair in $(APT_TOOLS); do tool=$${pair%%:*}; pkg=$${pair##*:}; \
	  command -v $$tool >/dev/null 2>&1 || missing="$$missing $$pkg"; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed on this machine"; exit 1; }

# the test command: the project's own tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the main job: conversion gain, rejection and power of the whole chain at tt
conversion: deps
	signoff sim $(CONFIG) conversion --corner tt

# build/BENCH.toml: the configuration with one more bench, benches/BENCH.sp with its post script
outside_ci = mkdir -p build && { cat $(CONFIG); printf '\n[[bench]]\nname = "$(1)"\ndeck = "benches/$(1).sp"\npost = "$(2)"\nminutes = 40\n'; } > build/$(1).toml

# the steps bench at tt, muted and unmuted (design review R3, R4); too long for CI, so it
# runs from a configuration written into build/, which CI does not run
steps: deps
	$(call outside_ci,steps,python3 -m measure.steps)
	signoff sim build/steps.toml steps --corner tt --out build/signoff/steps_muted
	signoff sim build/steps.toml steps --corner tt --at unmuted=1 --out build/signoff/steps_unmuted

# the numerical floor of the supply bench: the same run without ripple (design review R5)
floor: deps
	$(call outside_ci,supply_floor,python3 -m measure.supply --floor $(SUPPLY_WINDOW))
	signoff sim build/supply_floor.toml supply_floor --corner tt --out build/signoff/supply_floor

# the supply bench's eight mismatch samples at trim code 000000 rather than 111111, outside CI
supply_code0: deps
	mkdir -p build && { cat $(CONFIG); printf '\n[[bench]]\nname = "supply_code0"\ndeck = "benches/supply.sp"\npost = "python3 -m measure.supply $(SUPPLY_WINDOW)"\nminutes = 40\n'; \
	  printf '\n[[spec]]\nname = "supply_rejection_code0"\nfigure = "supply_code0.rejection_db"\nmin = 34\nunit = "dB"\nsamples = 8\nat = {code = 0}\n'; \
	  printf 'about = "Supply rejection at trim code 000000, worst of the mismatch run, outside CI"\n'; } > build/supply_code0.toml
	signoff sim build/supply_code0.toml supply_code0 --corner tt --out build/signoff/supply_code0

# runs outside signoff: the co-simulation deck loads the kit models itself

ROOT := $(CURDIR)
COSIM := build/cosim
CELLS := $(wildcard cells/*.spice)

# transistors at tt with the calibration state machine in d_cosim, about an hour of CPU
cosim: $(COSIM)/cosim_tt.txt
	python3 tools/cosim_report.py --dir $(COSIM) --out runs/cosim_tt.md

$(COSIM)/seltap_ctrl.vvp: cosim/timescale.v rtl/seltap_ctrl.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -o $@ cosim/timescale.v rtl/seltap_ctrl.sv

# ivlng needs a timescale in the module, which cosim/timescale.v supplies ahead of the RTL
$(COSIM)/cosim_tt.txt: cosim/calibration_tt.sp cosim/.spiceinit $(COSIM)/seltap_ctrl.vvp $(CELLS) benches/clocks.inc benches/dut.inc
	rm -f $@
	cd $(COSIM) && ROOT=$(ROOT) SPICE_USERINIT_DIR=$(ROOT)/cosim \
		/usr/bin/time -f "%U %S" -o cpu.txt ngspice -b $(ROOT)/cosim/calibration_tt.sp > ngspice.log 2>&1
	test -s $@
