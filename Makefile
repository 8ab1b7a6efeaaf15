# Seltap: set-up, tests and sign-off
PYTHON ?= python3
CONFIG = signoff/seltap.toml
# the supply bench's window, as its post script in the configuration has it
SUPPLY_WINDOW = --start 1e-6 --stop 2e-6
APT_TOOLS = ngspice:ngspice iverilog:iverilog vvp:iverilog

.PHONY: deps test pytest signoff conversion cosim steps floor history phases coupling supply_code0 linearity compression compression_runs

# tools from Debian where the machine lacks them, Python packages from PyPI
deps:
	@missing=""; for pair in $(APT_TOOLS); do tool=$${pair%%:*}; pkg=$${pair##*:}; \
	  command -v $$tool >/dev/null 2>&1 || missing="$$missing $$pkg"; done; \
	if [ -n "$$missing" ]; then apt-get update && apt-get install -y $$missing; fi
	$(PYTHON) -m pip install --quiet numpy scipy pytest
	@command -v signoff >/dev/null 2>&1 || { echo "signoff is not installed on this machine"; exit 1; }
	@command -v magic >/dev/null 2>&1 || { echo "magic is not installed on this machine"; exit 1; }
	@command -v openroad >/dev/null 2>&1 && command -v yosys >/dev/null 2>&1 || { echo "OpenROAD and Yosys are not installed on this machine"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold the OpenROAD flow scripts"; exit 1; }

# the test command: the project's own tests, then the whole sign-off of the core, the path and the
# quadrature receiver
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The quadrature receiver's two-path run is the longest single simulation, so its configuration
# starts first and runs beside the path's; its log is printed once both have ended.
signoff:
	mkdir -p build
	signoff run signoff/seltap_iq.toml > build/seltap_iq.signoff.log 2>&1 & iq=$$!; \
	signoff run $(CONFIG); path=$$?; \
	wait $$iq; quadrature=$$?; \
	cat build/seltap_iq.signoff.log; \
	exit $$(( path || quadrature ))

# the drawn core: its GDS is built into build/ and judged on its own by signoff/core.toml;
# doc/core_layout.png is generated from that GDS by layout/core_png.py
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout signoff-core picture
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@
signoff: signoff-core
signoff-core: layout
	signoff run signoff/core.toml
picture: doc/core_layout.png
doc/core_layout.png: build/layout/core.gds layout/core_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/core_png.py

# the main job: conversion gain, rejection and power of the whole chain at tt, with the drawn core
conversion: deps layout
	signoff sim $(CONFIG) conversion --corner tt

# build/BENCH.toml: the configuration with one more bench, benches/BENCH.sp with its post script
outside_ci = mkdir -p build && { cat $(CONFIG); printf '\n[[bench]]\nname = "$(1)"\ndeck = "benches/$(1).sp"\npost = "$(2)"\nminutes = 40\n'; } > build/$(1).toml

# the steps bench at tt, muted and unmuted (design review R3, R4); too long for CI, so it
# runs from a configuration written into build/, which CI does not run
steps: deps layout
	$(call outside_ci,steps,python3 -m measure.steps)
	signoff sim build/steps.toml steps --corner tt --out build/signoff/steps_muted
	signoff sim build/steps.toml steps --corner tt --at unmuted=1 --out build/signoff/steps_unmuted

# the numerical floor of the supply bench: the same run without ripple (design review R5)
floor: deps layout
	$(call outside_ci,supply_floor,python3 -m measure.supply --floor $(SUPPLY_WINDOW))
	signoff sim build/supply_floor.toml supply_floor --corner tt --out build/signoff/supply_floor

# crossed corners (design review R16): the short benches at the corners of
# benches/crossed_corners.toml, outside CI, two simulations at a time
CROSSED_CORNERS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossed_corners.toml)
CROSSED_BENCHES = transconductor op stability comparator dac noise
CROSSED_RUNS = $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES) core,build/crossed/$(corner)/$(bench).status))

.PHONY: crossed crossed_runs
crossed: deps
	mkdir -p build && cat $(CONFIG) benches/crossed_corners.toml > build/crossed.toml
	cat signoff/core.toml benches/crossed_corners.toml > build/crossed_core.toml
	rm -rf build/crossed
	$(MAKE) -j2 crossed_runs
	$(PYTHON) tools/crossed_corners.py build/crossed.toml build/crossed \
		--corners $(CROSSED_CORNERS) --benches $(CROSSED_BENCHES) > build/crossed/table.md
	$(PYTHON) tools/crossed_corners.py build/crossed_core.toml build/crossed \
		--corners $(CROSSED_CORNERS) --benches core >> build/crossed/table.md
	cat build/crossed/table.md

crossed_runs: $(CROSSED_RUNS)

# A missed row exits 1 like a crash, so the status is kept and tools/crossed_corners.py
# tells them apart. Log and CPU time sit beside the run's folder, which signoff empties.
# --samples 0 leaves out the comparator's mismatch row.
# the core bench is the drawn core's own, in signoff/core.toml
build/crossed/%/core.status: layout
	mkdir -p build/crossed/$*/core
	/usr/bin/time -f "%U %S" -o build/crossed/$*/core.cpu signoff sim build/crossed_core.toml core \
		--corner $* --out build/crossed/$*/core > build/crossed/$*/core.log 2>&1; \
		echo $$? > $@

build/crossed/%.status:
	mkdir -p build/crossed/$*
	/usr/bin/time -f "%U %S" -o build/crossed/$*.cpu signoff sim build/crossed.toml $(notdir $*) \
		--corner $(patsubst %/,%,$(dir $*)) --samples 0 --out build/crossed/$* > build/crossed/$*.log 2>&1; \
		echo $$? > $@

# G_H, the history pole and the dump OTA's offset transfer on the whole chain at the four
# corners (design review R11, R17), about 9 CPU-minutes each, recorded in runs/history.md
history: deps layout
	$(call outside_ci,history,python3 -m measure.history)
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim build/history.toml history --corner $$corner --out build/signoff/history_$$corner \
			> build/history_$$corner.log 2>&1 & done; wait
	cat build/history_*.log

# The quadrature receiver's phase arrangements at ss_cold and ff_hot (signoff/seltap_iq.toml's own
# bench, one set of phases for both paths, against benches/quadrature_two_sets.sp, a second set for Q a
# quarter period later), about 20 CPU-minutes each, recorded in runs/phases.md. Stretch rows make
# signoff run both benches at these corners.
PHASE_CORNERS = ss_cold ff_hot
IQ_CONFIG = signoff/seltap_iq.toml
phases: deps layout
	mkdir -p build && { cat $(IQ_CONFIG); \
	  printf '\n[[bench]]\nname = "quadrature_two_sets"\ndeck = "benches/quadrature_two_sets.sp"\n'; \
	  sed -n '/^name = "quadrature"$$/,/^minutes/{/^post/p;/^minutes/p}' $(IQ_CONFIG); \
	  for bench in quadrature quadrature_two_sets; do \
	    printf '\n[[spec]]\nname = "%s_q_gain"\nfigure = "%s.gain_q_db"\nmin = 32\nstretch = true\n' $$bench $$bench; done; \
	} > build/phases.toml
	for corner in $(PHASE_CORNERS); do for bench in quadrature quadrature_two_sets; do \
		/usr/bin/time -f "%U %S" -o build/phases_$${bench}_$$corner.cpu signoff sim build/phases.toml $$bench \
			--corner $$corner --out build/signoff/phases_$${bench}_$$corner > build/phases_$${bench}_$$corner.log 2>&1 & \
	done; done; wait
	cat build/phases_*.log build/phases_*.cpu

# What Q's running does to I: the quadrature bench with a lone path on its own sources beside the
# receiver (benches/coupling.sp), at tt, about 40 CPU-minutes, recorded in runs/coupling.md. The
# lone path adds about half again to the two-path run, so CI runs the receiver alone.
coupling: deps layout
	mkdir -p build && { cat $(IQ_CONFIG); \
	  printf '\n[[bench]]\nname = "coupling"\ndeck = "benches/coupling.sp"\n'; \
	  printf 'post = "python3 -m measure.quadrature --lone --start 0.6e-6 --stop 2.6e-6"\nminutes = 120\n'; \
	  printf '\n[[spec]]\nname = "coupling"\nfigure = "coupling.coupling_db"\nmin = -0.1\nmax = 0.1\n'; \
	  printf 'unit = "dB"\ncorners = ["tt"]\nreason = "the record runs at tt, as the receiver'"'"'s transistor rows do"\n'; \
	} > build/coupling.toml
	/usr/bin/time -f "%U %S" -o build/coupling.cpu signoff sim build/coupling.toml coupling --corner tt \
		--out build/signoff/coupling > build/coupling.log 2>&1; status=$$?; \
	cat build/coupling.log build/coupling.cpu; exit $$status

# P1dB and IIP3 estimates from the TA pair's transfer curve at the four corners, about 5 CPU-minutes
# each with the TA's bias settled under every amplitude; recorded in runs/linearity.md
LINEARITY_CORNERS = tt ss_cold ss_hot ff_hot
linearity: deps layout
	$(call outside_ci,ta_transfer,python3 -m measure.ta_transfer)
	status=0; for corner in $(LINEARITY_CORNERS); do \
		/usr/bin/time -f "%U %S" -o build/ta_transfer_$$corner.cpu signoff sim build/ta_transfer.toml ta_transfer \
			--corner $$corner --out build/signoff/ta_transfer_$$corner > build/ta_transfer_$$corner.log 2>&1 & done; \
	wait; for corner in $(LINEARITY_CORNERS); do \
		grep -q "^ta_transfer $$corner:" build/ta_transfer_$$corner.log || { cat build/ta_transfer_$$corner.log; status=1; }; done; \
	exit $$status
	$(PYTHON) tools/linearity_report.py --corners $(LINEARITY_CORNERS) --out runs/linearity.md

# in-band compression and blocker desense of the whole chain (design review R18), one run per
# level at each corner, about 2 CPU-minutes each, recorded in runs/compression.md
# Amplitudes are differential and open-circuit at the 100 ohm source. The tones are -67 (the
# small-signal reference, which the desense runs share), -45, -42, -39 and -36 dBm. The blockers
# beside the 0.4 mV tone are -30, -28, then -26 to -20 dBm in 1.5 dB steps with one more at
# -23.75 dBm, because the tone loses its gain between -30 and -23 dBm over the corners.
COMPRESSION_CORNERS = tt ss_hot
COMPRESSION_TONES = 0.4m 5.03m 7.10m 10.0m 14.2m
COMPRESSION_BLOCKERS = 28.3m 35.6m 44.8m 53.3m 58.1m 63.3m 75.3m 89.4m
COMPRESSION_RUNS = $(foreach corner,$(COMPRESSION_CORNERS),\
	$(foreach amplitude,$(COMPRESSION_TONES),build/compression/$(corner)/tone_$(amplitude).status)\
	$(foreach amplitude,$(COMPRESSION_BLOCKERS),build/compression/$(corner)/blocker_$(amplitude).status))

compression: deps layout
	$(call outside_ci,compression,python3 -m measure.compression --start 0.6e-6 --stop 2.6e-6)
	rm -rf build/compression
	$(MAKE) -j2 compression_runs
	$(PYTHON) tools/compression_report.py --corners $(COMPRESSION_CORNERS) \
		--tones $(COMPRESSION_TONES) --blockers $(COMPRESSION_BLOCKERS) --out runs/compression.md

compression_runs: $(COMPRESSION_RUNS)

# As in make crossed, the exit status, log and CPU time sit beside the run's folder, and
# tools/compression_report.py fails on any run that did not finish.
build/compression/%.status:
	mkdir -p build/compression/$*
	run=$(notdir $*); case $$run in tone_*) at=arf=$${run#tone_};; *) at=ablocker=$${run#blocker_};; esac; \
	/usr/bin/time -f "%U %S" -o build/compression/$*.cpu signoff sim build/compression.toml compression -j 1 \
		--corner $(patsubst %/,%,$(dir $*)) --at $$at --out build/compression/$* > build/compression/$*.log 2>&1; \
		echo $$? > $@

# the supply bench's eight mismatch samples at trim code 000000 rather than 111111, outside CI
supply_code0: deps layout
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

# the model at tt and ss_hot (the corner of least gain) with its own block runs: gain against
# IF, rejection against blocker offset and one transistor run at f_LO + 8 MHz, recorded in
# runs/model_curves.md; the tables and the parameters at tt are copied into runs/ for the plots
MODEL_CELLS = ["ta", "bias", "mixer", "phase_driver", "core", "dac", "ota", "comparator"]
MODEL_CORNERS = tt ss_hot
.PHONY: model_curves plots
model_curves: deps layout
	mkdir -p build && { cat $(CONFIG); printf '\n[[bench]]\nname = "curves"\ncommand = "python3 -m model.curves --check"\ncell = $(MODEL_CELLS)\nminutes = 60\n'; } > build/curves.toml
	for corner in $(MODEL_CORNERS); do \
		signoff sim build/curves.toml curves --corner $$corner --out build/signoff/curves_$$corner \
			> build/curves_$$corner.log 2>&1 & done; wait
	for corner in $(MODEL_CORNERS); do \
		run=build/signoff/curves_$$corner/spec/curves/$$corner; \
		cp $$run/gain_if.csv runs/model_gain_if_$$corner.csv && cp $$run/rejection.csv runs/model_rejection_$$corner.csv && \
		{ echo "# block runs at $$corner, written by make model_curves"; cat $$run/params.txt; } > runs/model_params_$$corner.txt \
		|| exit 1; done
	cat build/curves_*.log

# the quadrature model's image rejection against IF at tt and ss_hot over 20 mismatch samples,
# both paths calibrated, and at tt without mismatch, recorded in runs/image_rejection.md and
# runs/image_rejection.csv. The
# transistor figure at 0.5 MHz comes from the quadrature bench's log or values.csv when
# TRANSISTOR_IQ names it (and TRANSISTOR_IQ_ROW the row, for a values.csv).
IMAGE_IFS = 0.1e6,0.15e6,0.2e6,0.3e6,0.5e6,0.7e6,1e6,1.5e6,2e6,3e6,5e6
IMAGE_CORNERS = tt ss_hot
IMAGE_SAMPLES = 20
TRANSISTOR_IQ ?=
TRANSISTOR_IQ_ROW ?=
.PHONY: image_rejection
image_rejection: deps layout
	mkdir -p build && { cat $(CONFIG); printf '\n[[bench]]\nname = "image_rejection"\ncommand = "python3 -m model.quadrature --image-if %s"\ncell = $(MODEL_CELLS)\nminutes = 30\n' \
		"$(IMAGE_IFS)"; } > build/image_rejection.toml
	for corner in $(IMAGE_CORNERS); do \
		/usr/bin/time -f "%U %S" -o build/image_rejection_$$corner.cpu signoff sim build/image_rejection.toml image_rejection \
			--corner $$corner --samples $(IMAGE_SAMPLES) -j 2 --out build/signoff/image_rejection_$$corner \
			> build/image_rejection_$$corner.log 2>&1 || { cat build/image_rejection_$$corner.log; exit 1; }; done
	/usr/bin/time -f "%U %S" -o build/image_rejection_plain.cpu signoff sim build/image_rejection.toml image_rejection \
		--corner tt --out build/signoff/image_rejection_plain \
		> build/image_rejection_plain.log 2>&1 || { cat build/image_rejection_plain.log; exit 1; }
	$(PYTHON) tools/image_rejection.py --ifs $(IMAGE_IFS) --corners $(IMAGE_CORNERS) --samples $(IMAGE_SAMPLES) \
		--dir build/signoff --cpu $(foreach run,$(IMAGE_CORNERS) plain,build/image_rejection_$(run).cpu) \
		--commit $$(git rev-parse --short HEAD) $(if $(TRANSISTOR_IQ),--transistor $(TRANSISTOR_IQ)) \
		$(if $(TRANSISTOR_IQ_ROW),--transistor-row $(TRANSISTOR_IQ_ROW)) \
		--out runs/image_rejection.md --csv runs/image_rejection.csv
	cat runs/image_rejection.md

# the datasheet's curves, drawn from the recorded runs (runs/model_*.csv and runs/model_params_tt.txt)
plots: deps
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plots.py

# the model's calibration with an in-band tone at the pins, at ss_hot over 20 mismatch samples
# (design review R21), recorded in runs/calibration_tone.md. The tone list is in mV at the pins;
# the chain's in-band compression level at ss_hot joins it, given as source power in dBm and referred
# to the pins by TONE_PIN_RATIO, both from runs/compression.md.
TONE_MV = 0,43,86,170,250,350,500
TONE_COMPRESSION_DBM = -37.4
TONE_PIN_RATIO = 0.907
TONE_IF = 0.5e6
TONE_CORNER = ss_hot
TONE_SAMPLES = 20
TONE_LEVELS = --mv $(TONE_MV) --compression-dbm $(TONE_COMPRESSION_DBM) --pin-ratio $(TONE_PIN_RATIO)
.PHONY: calibration_tone
calibration_tone: deps layout
	mkdir -p build && amplitudes=$$($(PYTHON) tools/calibration_tone.py amplitudes $(TONE_LEVELS)) && \
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "calibration_tone"\ncommand = "python3 -m model.calibration --tone-mv %s --tone-if %s"\ncell = $(MODEL_CELLS)\nminutes = 30\n' \
		"$$amplitudes" "$(TONE_IF)"; } > build/calibration_tone.toml
	/usr/bin/time -f "%U %S" -o build/calibration_tone.cpu signoff sim build/calibration_tone.toml calibration_tone \
		--corner $(TONE_CORNER) --samples $(TONE_SAMPLES) -j 2 --out build/signoff/calibration_tone \
		> build/calibration_tone.log 2>&1 || { cat build/calibration_tone.log; exit 1; }
	$(PYTHON) tools/calibration_tone.py report $(TONE_LEVELS) --dir build/signoff/calibration_tone/spec/calibration_tone \
		--corner $(TONE_CORNER) --samples $(TONE_SAMPLES) --tone-if $(TONE_IF) --cpu build/calibration_tone.cpu \
		--commit $$(git rev-parse --short HEAD) --out runs/calibration_tone.md
	cat runs/calibration_tone.md
