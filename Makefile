# Runs outside signoff: the decks here load the kit models themselves

ROOT := $(CURDIR)
COSIM := build/cosim
CELLS := $(wildcard cells/*.spice)

.PHONY: cosim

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
