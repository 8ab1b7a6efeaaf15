# Image rejection of the quadrature model

The model runs both paths of the quadrature receiver from the same RF pins, with Q's LO a quarter LO period behind I's. In each mismatch sample the I path takes its parameters from the block runs at the sample's own seed and the Q path from block runs at that seed plus 1000, so the two paths differ as two drawn paths would. The two TA gate lines are joined in the circuit, so the Q path's TA block run holds its gate line at the I run's level. The state machine's RTL (PATHS = 2) calibrates both, and once cal_done rises a 0.4 mV differential tone at f_LO + f_IF is put on the pins. Both IF outputs are fitted over whole IF periods, at least 2 us, from 1 us after the calibration, with the tone's aliases about the frame harmonics. With g = |Q|/|I| and p the phase of Q against I less 90 degrees, the rejection of the image at f_LO - f_IF is 10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)).

## Results

`make image_rejection` at commit 041dc7a, model with its block runs (schematic cells, extracted core), 20 mismatch samples at each corner. The row image_rejection of signoff/seltap_iq.toml (design review R25) is at least 30 dB at 0.5 MHz, worst of 20 samples at tt. Figures above 80 dB read as 80 dB.

| IF (MHz) | tt worst (dB) | sample | tt median (dB) | ss_hot worst (dB) | sample | ss_hot median (dB) |
|---|---|---|---|---|---|---|
| 0.1 | 46.7 | 11 | 54.5 | 48.5 | 14 | 56.2 |
| 0.15 | 46.7 | 11 | 54.2 | 48.3 | 14 | 55.6 |
| 0.2 | 46.7 | 11 | 54.2 | 48.2 | 14 | 54.4 |
| 0.3 | 46.7 | 11 | 53.8 | 47.7 | 14 | 53.1 |
| 0.5 | 45.8 | 14 | 52.0 | 46.5 | 14 | 51.7 |
| 0.7 | 44.6 | 14 | 51.6 | 45.3 | 14 | 49.8 |
| 1 | 42.4 | 15 | 50.9 | 43.0 | 12 | 49.6 |
| 1.5 | 39.9 | 15 | 49.3 | 40.4 | 12 | 48.6 |
| 2 | 38.5 | 15 | 47.9 | 38.8 | 12 | 46.9 |
| 3 | 37.1 | 15 | 46.3 | 37.0 | 12 | 44.5 |
| 5 | 35.8 | 15 | 43.8 | 34.6 | 12 | 41.9 |

Every sample holds the 30 dB row at every IF and corner listed. At 0.5 MHz, 0 of 20 samples at tt and 0 of 20 samples at ss_hot are below it. The largest phase error there, 0.44 degrees, would alone allow 48 dB, and the largest gain ratio, 0.08 dB, 46.7 dB.

Gain ratio and phase error over the samples at 0.5 MHz:

| Corner | Gain ratio, least to greatest (dB) | Phase error, least to greatest (deg) |
|---|---|---|
| tt | -0.080 to 0.080 | -0.264 to 0.438 |
| ss_hot | -0.072 to 0.063 | -0.300 to 0.441 |

The transistor run of both paths at tt without mismatch (the quadrature bench, the post.log of the CI run of commit d73f50d) gives 48.7 dB at 0.5 MHz, with a gain ratio of -0.063 dB and a phase error of 0.08 degrees. The model's plain run at tt, with both paths alike, reads the 80 dB ceiling there.

The runs took 51.4 CPU-minutes with two simulations at a time.

## Command

    make image_rejection

It writes build/image_rejection.toml (signoff/seltap.toml with the image_rejection bench, `python3 -m model.quadrature --image-if ...`) and runs `signoff sim build/image_rejection.toml image_rejection --corner CORNER --samples 20 -j 2` at tt and ss_hot, and the same at tt without --samples for the plain run. `make image_rejection TRANSISTOR_IQ=FILE` adds the transistor figure from the quadrature bench's log or values.csv (with TRANSISTOR_IQ_ROW naming its row). This file and runs/image_rejection.csv are written by tools/image_rejection.py.
