# Seltap: set-up, tests and sign-off
PYTHON ?= python3
CONFIG = signoff/seltap.toml
APT_TOOLS = ngspice:ngspice iverilog:iverilog vvp:iverilog

.PHONY: deps test pytest signoff conversion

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
