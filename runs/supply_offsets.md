# Output offsets of the supply samples

The supply bench holds the trim code while the chain runs with quiet RF inputs and 10 mV of 1 MHz ripple on vdd, and `measure.supply` prints the rejection and the mean differential output over its 1 to 2 us window. The eight mismatch samples ran at code 111111 in the CI run of commit 4bc638c (`.ci/run` in a fresh clone) and at code 000000 by `make supply_code0` at commit 63aa5a4, with the same cells. Both ran with the extracted core and every other block schematic, at tt, half unit off.

| Sample | Rejection at 111111 (dB) | Offset at 111111 (mV) | Rejection at 000000 (dB) | Offset at 000000 (mV) | Mean of the two: offset before trim (mV) |
|---|---|---|---|---|---|
| 1 | 61.1 | 33.8 | 48.2 | -12.6 | 10.6 |
| 2 | 47.3 | 34.7 | 43.3 | -18.4 | 8.1 |
| 3 | 41.8 | 31.2 | 42.6 | -18.6 | 6.3 |
| 4 | 56.2 | 25.5 | 53.1 | -26.2 | -0.3 |
| 5 | 46.1 | 24.6 | 48.5 | -22.4 | 1.1 |
| 6 | 39.0 | 25.0 | 46.2 | -26.3 | -0.7 |
| 7 | 42.6 | 32.2 | 52.2 | -19.5 | 6.3 |
| 8 | 47.2 | 17.5 | 45.4 | -29.4 | -5.9 |

Half the difference between the two codes is the reach of the DAC, 23.2 to 26.6 mV over the samples. The offsets before trim lie between -5.9 and +10.6 mV, inside it. These are the chain's own mismatch draws, not the model's. The worst supply rejection is 39.0 dB at code 111111 and 42.6 dB at code 000000, against 34 dB.
