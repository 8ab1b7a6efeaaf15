# Model curves: gain against IF and blocker rejection

`make model_curves` runs the command bench `curves` (model/curves.py) at tt and at ss_hot, the corner of least gain, at commit 1082ce9. Each run takes the model's parameters from its own block runs (model/blocks, the core extracted, every other block on the schematic), then drives the model with a 0.4 mV differential tone at each frequency. The gain is fitted over a whole number of IF periods from 1 us, and the rejection of a blocker alone is the largest spectral line below f_LO/8 over 8 us (flat-top window) against the gain at 0.5 MHz. Every figure on this page comes from the model except the two transistor gains at f_LO + 8 MHz. The tables are runs/model_gain_if_CORNER.csv and runs/model_rejection_CORNER.csv, and the parameters of each run are runs/model_params_CORNER.txt.

## Gain against IF

| IF (MHz) | 0.1 | 0.3 | 0.5 | 1 | 1.5 | 2 | 3 | 5 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 38.81 | 38.72 | 38.64 | 37.51 | 35.80 | 33.85 | 29.88 | 22.98 | 10.71 |
| ss_hot (dB) | 37.05 | 36.96 | 36.88 | 35.72 | 33.97 | 32.00 | 28.00 | 21.08 | 8.80 |

The gain is 3 dB below its low-IF value near 1.5 MHz at both corners, where the history and buffer poles, each near 2 MHz, add up.

## Check against the transistors above the poles

The same runs convert a tone at f_LO + 8 MHz on the whole transistor chain (model/chain.sp with the IF moved to 8 MHz, the core extracted) and on the model, with the model bench's window (0.3 to 1.3 us) and fit.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | 15.03 dB | 14.20 dB | 0.83 dB |
| ss_hot | 13.11 dB | 12.10 dB | 1.02 dB |

At 8 MHz the gain falls about 12 dB per octave, so 0.8 to 1.0 dB is a pole about 5% higher in the model than in the chain. At 0.5 MHz the model reads 0.40 dB (tt) and 0.45 dB (ss_hot) above the conversion bench.

## Rejection against blocker offset

| Offset (MHz) | 2 | 5 | 10 | 15 | 20 | 30 | 40 | 60 | 100 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 4.8 | 15.7 | 27.9 | 36.2 | 38.9 | 48.4 | 50.8 | 54.1 | 50.8 | 62.0 |
| ss_hot (dB) | 4.9 | 15.8 | 28.1 | 36.3 | 39.0 | 48.3 | 50.7 | 53.9 | 50.8 | 61.9 |

At 20 MHz the model gives 38.9 dB at tt against 38.9 dB from the transistors (conversion bench, CI). The rejection is a ratio of two gains through the same poles, so it hardly moves with the corner.

## Calibration trace

doc/calibration.png is the model at tt on runs/model_params_tt.txt with 10 mV added to the output OTA's offset on side p, calibrated by the RTL (tb_calibration, as the calibration bench runs it). The search reads these outputs at its strobes, with the half unit on:

| Strobe, from en | Code under trial | if_p - if_n |
|---|---|---|
| 1.756 us | 32 | 9.98 mV |
| 2.360 us | 16 | -2.65 mV |
| 2.965 us | 24 | 3.55 mV |
| 3.569 us | 20 | 0.45 mV |
| 4.174 us | 18 | -1.16 mV |
| 4.778 us | 19 | -0.38 mV |

It ends on code 19, the best code of the exhaustive sweep, with 0.04 mV left at the output (an LSB is 0.796 mV), and the output stays within half an LSB of that from 4.91 us after en.

## Command

    make model_curves

It writes build/curves.toml (signoff/seltap.toml with the curves bench), runs `signoff sim build/curves.toml curves --corner CORNER` at tt and ss_hot, and copies each run's tables and parameters into runs/. Each run took about 6 CPU-minutes, most of it the transistor run at 8 MHz. `make plots` draws doc/gain_if.png, doc/rejection.png and doc/calibration.png from these files; the calibration trace is a fresh model run on runs/model_params_tt.txt with 10 mV added to the output offset.
