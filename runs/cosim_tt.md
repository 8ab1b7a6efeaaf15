# Calibration co-simulation at tt

The whole transistor circuit at tt (kit models without mismatch, 1.8 V, 27 C) was run with the calibration state machine (rtl/seltap_ctrl.sv) in ngspice's d_cosim, with Icarus Verilog through ivlng. en rises at 50 ns and the state machine runs one calibration. The code is then held, and a 1 mV differential tone at f_LO + 0.5 MHz from a 100 ohm differential source starts at 6 us. Offsets are means of if_p - if_n over whole frames (the trial before the first strobe, and the 16 frames before the tone), and the gain is fitted over 6.1 to 8.1 us.

Run at commit 63aa5a4 on the schematic: the deck includes cells/*.spice itself, so the core is its schematic, drawn units without wiring capacitance.

| Figure | Value |
|---|---|
| Trim code found | 31 |
| Output offset before calibration (code 32 with the half unit, muted) | 0.02 mV |
| Output offset after calibration (unmuted, code held) | -0.44 mV |
| Output offset after calibration, in DAC steps | -0.52 LSB |
| DAC step at the output (fit over the six trials) | 0.849 mV |
| en to cal_done | 4.821 us |
| en to the output within half an LSB of its held value | 4.857 us |
| Conversion gain at f_LO + 0.5 MHz | 38.18 dB |
| CPU time, one ngspice thread | 7.9 min |

The search tried these codes, each read over the four frames before its strobe:

| Trial | Code | Output |
|---|---|---|
| 1 | 32 | 0.02 mV |
| 2 | 16 | -13.55 mV |
| 3 | 24 | -7.02 mV |
| 4 | 28 | -3.51 mV |
| 5 | 30 | -1.76 mV |
| 6 | 31 | -0.88 mV |

The held offset is over half an LSB. Without mismatch the chain's own offset is near zero, and code 32 with the half unit lies midway between codes 31 and 32. The first trial read 0.024 LSB there, so the search had to end on one of two codes that are each about half an LSB away. The unmuted hold reads +0.02 LSB from the muted trial of the same code without the half unit.

## Command

    make cosim

It compiles the state machine with `iverilog -g2012` and runs `ngspice -b cosim/calibration_tt.sp` in build/cosim, then this record with `python3 tools/cosim_report.py --dir build/cosim --out runs/cosim_tt.md`.
