# Output offsets of the supply samples

The supply bench holds the trim code while the chain runs with quiet RF inputs and 10 mV of 1 MHz ripple on vdd, and `measure.supply` prints the rejection and the mean differential output over its 1 to 2 us window. The eight mismatch samples ran at code 111111 in the CI run of commit 86456d9 (`.ci/run` in a fresh clone) and at code 000000 by `make supply_code0` at commit a78f532. Both with the extracted core and every other block schematic, at tt, half unit off. The code 000000 run had C_H at 2.45 pF where CI had 3.15 pF, which moves the history pole but not the DC offsets.

| Sample | Rejection at 111111 (dB) | Offset at 111111 (mV) | Rejection at 000000 (dB) | Offset at 000000 (mV) | Mean of the two: offset before trim (mV) |
|---|---|---|---|---|---|
| 1 | 40.1 | 14.9 | 37.0 | -30.0 | -7.5 |
| 2 | 43.6 | 26.9 | 45.8 | -21.8 | 2.6 |
| 3 | 45.3 | 20.9 | 39.0 | -28.2 | -3.7 |
| 4 | 41.4 | 24.7 | 40.3 | -27.1 | -1.2 |
| 5 | 41.4 | 28.9 | 43.2 | -19.5 | 4.7 |
| 6 | 39.9 | 27.0 | 46.0 | -21.2 | 2.9 |
| 7 | 42.9 | 27.0 | 46.6 | -26.1 | 0.4 |
| 8 | 40.8 | 17.5 | 41.9 | -27.7 | -5.1 |

Half the difference between the two codes is the reach of the DAC, 22.5 to 26.5 mV over the samples. The offsets before trim lie between -7.5 and +4.7 mV, well inside it; in the first circuit's CI run the outputs at code 111111 spread from 5 to 39 mV. The worst supply rejection is 39.9 dB at code 111111 and 37.0 dB at code 000000, against 34 dB.
