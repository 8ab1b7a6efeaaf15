# Model curves: gain against IF and blocker rejection

`make model_curves` runs the command bench `curves` (model/curves.py) at tt and at ss_hot, the corner of least gain, at commit 2675a1b. Each run takes the model's parameters from its own block runs (model/blocks, the core extracted, every other block on the schematic), then drives the model with a 0.4 mV differential tone at each frequency. The gain is fitted over a whole number of IF periods from 1 us, and the rejection of a blocker alone is the largest spectral line below f_LO/8 over 8 us (flat-top window) against the gain at 0.5 MHz. Every figure on this page comes from the model except the two transistor gains at f_LO + 8 MHz. The tables are runs/model_gain_if_CORNER.csv and runs/model_rejection_CORNER.csv, and the parameters of each run are runs/model_params_CORNER.txt.

## Gain against IF

| IF (MHz) | 0.1 | 0.3 | 0.5 | 1 | 1.5 | 2 | 3 | 5 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 39.94 | 39.86 | 39.79 | 38.69 | 37.01 | 35.10 | 31.20 | 24.36 | 12.09 |
| ss_hot (dB) | 38.31 | 38.22 | 38.15 | 37.03 | 35.34 | 33.41 | 29.49 | 22.61 | 10.24 |

The gain is 3 dB below its low-IF value near 1.5 MHz at both corners, where the history and buffer poles, each near 2 MHz, add up.

## Check against the transistors above the poles

The same runs convert a tone at f_LO + 8 MHz on the whole transistor chain (model/chain.sp with the IF moved to 8 MHz, the core extracted) and on the model, with the model bench's window (0.3 to 1.3 us) and fit.

| Corner | Model | Transistors | Difference |
|---|---|---|---|
| tt | 16.43 dB | 15.87 dB | 0.56 dB |
| ss_hot | 14.61 dB | 13.96 dB | 0.65 dB |

At 8 MHz the gain falls about 12 dB per octave, so 0.6 dB is a pole about 3.5% higher in the model than in the chain. At 1 MHz the model bench finds 0.13 to 0.32 dB over the four corners.

## Rejection against blocker offset

| Offset (MHz) | 2 | 5 | 10 | 15 | 20 | 30 | 40 | 60 | 100 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (dB) | 4.7 | 15.4 | 27.7 | 36.0 | 38.7 | 48.4 | 50.6 | 54.0 | 50.7 | 61.9 |
| ss_hot (dB) | 4.7 | 15.5 | 27.9 | 36.3 | 38.8 | 48.3 | 50.7 | 53.9 | 50.9 | 61.9 |

At 20 MHz the model gives 38.7 dB at tt against 38.4 dB from the transistors (conversion bench, CI). The rejection is a ratio of two gains through the same poles, so it hardly moves with the corner.

## Calibration trace

doc/calibration.png is the model at tt on runs/model_params_tt.txt with 10 mV added to the output OTA's offset on side p, calibrated by the RTL (tb_calibration, as the calibration bench runs it). The search reads these outputs at its strobes, with the half unit on:

| Strobe, from en | Code under trial | if_p - if_n |
|---|---|---|
| 1.756 us | 32 | 9.98 mV |
| 2.360 us | 16 | -2.55 mV |
| 2.965 us | 24 | 3.61 mV |
| 3.569 us | 20 | 0.53 mV |
| 4.174 us | 18 | -1.06 mV |
| 4.778 us | 19 | -0.29 mV |

It ends on code 19, the best code of the exhaustive sweep, with 0.13 mV left at the output (an LSB is 0.790 mV), and the output stays within half an LSB of that from 4.91 us after en.

## Command

    make model_curves

It writes build/curves.toml (signoff/seltap.toml with the curves bench), runs `signoff sim build/curves.toml curves --corner CORNER` at tt and ss_hot, and copies each run's tables and parameters into runs/. Each run took about 6 CPU-minutes, most of it the transistor run at 8 MHz. `make plots` draws doc/gain_if.png, doc/rejection.png and doc/calibration.png from these files; the calibration trace is a fresh model run on runs/model_params_tt.txt with 10 mV added to the output offset.
