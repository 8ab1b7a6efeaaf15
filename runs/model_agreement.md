# Model against the transistors

The model takes its parameters from the block runs of its own corner (model/blocks, the core extracted, every other block on the schematic). Its gain was set against the transistors in two ways, both from the CI run of commit 2490e9d.

## At the conversion bench's tone

The model bench prints the model's gain at f_LO + 0.5 MHz over the conversion bench's window (0.6 to 2.6 us) beside its own comparison. The conversion bench runs the whole transistor chain with the extracted core on the same tone.

| Corner | Model (dB) | Conversion bench (dB) | Model minus transistors (dB) |
|---|---|---|---|
| tt | 39.71 | 39.40 | +0.30 |
| ss_cold | 39.93 | 39.71 | +0.22 |
| ss_hot | 38.07 | 37.77 | +0.30 |
| ff_hot | 39.80 | 39.39 | +0.41 |

The model is within 1 dB at every corner, and reads 0.2 to 0.4 dB high. It takes the TA's g_m with the switch loss from a block run whose history and dump nodes are held by sources (conv_gm 19.8 mS against 22.1 mS of g_m at tt), so whatever the chain loses at RF beyond that run is missing.

## Row model_agreement

The model bench (`model/agreement.py`) runs the whole transistor chain with the extracted core on a tone at f_LO + 1 MHz for 1.3 us (model/chain.sp) and drives the model with the same tone. Both outputs go through the same fit over 0.3 to 1.3 us. At 1 MHz both poles already shape the gain, so this compares the poles too.

| Corner | Model (dB) | Transistors (dB) | Difference (dB) |
|---|---|---|---|
| tt | 38.42 | 38.22 | 0.20 |
| ss_cold | 38.68 | 38.55 | 0.13 |
| ss_hot | 36.75 | 36.56 | 0.20 |
| ff_hot | 38.44 | 38.13 | 0.32 |

Before the TA's coupling capacitor was seen on H at the IF, the difference was 0.69 dB at tt (doc/failures.md). Above both poles, at f_LO + 8 MHz, the model reads 0.56 dB high at tt and 0.65 dB at ss_hot (`runs/model_curves.md`).

## Calibration

The transistor chain calibrated by the RTL in d_cosim at tt (`runs/cosim_tt.md`, schematic core) moved its output by 0.849 mV per code and settled within half an LSB 4.89 us after en. The model at tt gives 0.790 mV per code and 4.91 us. The model's step is the DAC's precharge per code from its block run, passed to the output unchanged, so the chain's output step is about 7% larger than its own precharge step; that is not in the model.
