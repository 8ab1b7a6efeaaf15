# Model against the transistors

The model takes its parameters from the block runs of its own corner (model/blocks, the core extracted, every other block on the schematic). Its gain was set against the transistors in two ways, both from the CI run of commit 4bc638c.

## At the conversion bench's tone

The model bench prints the model's gain at f_LO + 0.5 MHz over the conversion bench's window (0.6 to 2.6 us) beside its own comparison. The conversion bench runs the whole transistor chain with the extracted core on the same tone.

| Corner | Model (dB) | Conversion bench (dB) | Model minus transistors (dB) |
|---|---|---|---|
| tt | 38.56 | 38.25 | +0.31 |
| ss_cold | 39.11 | 38.85 | +0.27 |
| ss_hot | 36.79 | 36.42 | +0.37 |
| ff_hot | 37.58 | 37.18 | +0.40 |

The model is within 1 dB at every corner, and reads 0.27 to 0.40 dB high. It takes the TA's g_m with the switch loss from a block run whose history and dump nodes are held by sources, so whatever the chain loses at RF beyond that run is missing.

## Row model_agreement

The model bench (`model/agreement.py`) runs the whole transistor chain with the extracted core on a tone at f_LO + 1 MHz for 1.3 us (model/chain.sp) and drives the model with the same tone. Both outputs go through the same fit over 0.3 to 1.3 us. At 1 MHz both poles already shape the gain, so this compares the poles too.

| Corner | Model (dB) | Transistors (dB) | Difference (dB) |
|---|---|---|---|
| tt | 37.23 | 36.98 | 0.25 |
| ss_cold | 37.83 | 37.64 | 0.20 |
| ss_hot | 35.43 | 35.11 | 0.32 |
| ff_hot | 36.21 | 35.93 | 0.28 |

Before the TA's coupling capacitor was seen on H at the IF, the difference was 0.69 dB at tt (doc/failures.md). Above both poles, at f_LO + 8 MHz, the model reads 0.83 dB high at tt and 1.02 dB at ss_hot (`runs/model_curves.md`).

## Calibration

The transistor chain calibrated by the RTL in d_cosim at tt (`runs/cosim_tt.md`, schematic core) moved its output by 0.849 mV per code and settled within half an LSB 4.86 us after en. The model at tt gives 0.796 mV per code and 4.91 us. The model's step is the DAC's precharge per code from its block run, passed to the output unchanged, so the chain's output step is about 7% larger than the model's; that is not in the model.
