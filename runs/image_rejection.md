# Image rejection of the quadrature model

The model runs both paths of the quadrature receiver from the same RF pins, with Q's LO a quarter LO period behind I's. In each mismatch sample the I path takes its parameters from the block runs at the sample's own seed and the Q path from block runs at that seed plus 1000, so the two paths, each with its own bias block, differ as two drawn paths would. The state machine's RTL (PATHS = 2) calibrates both, and once cal_done rises a 0.4 mV differential tone at f_LO + f_IF is put on the pins. Both IF outputs are fitted over whole IF periods, at least 2 us, from 1 us after the calibration, with the tone's aliases about the frame harmonics. With g = |Q|/|I| and p the phase of Q against I less 90 degrees, the rejection of the image at f_LO - f_IF is 10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)).

## Results

`make image_rejection` at commit f10c67e, model with its block runs (schematic cells, extracted core), 20 mismatch samples at each corner. The specification's row is at least 30 dB at 0.5 MHz, worst of 20 samples at tt. Figures above 80 dB read as 80 dB.

| IF (MHz) | tt worst (dB) | sample | tt median (dB) | ss_hot worst (dB) | sample | ss_hot median (dB) |
|---|---|---|---|---|---|---|
| 0.1 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.1 |
| 0.15 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.1 |
| 0.2 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.1 |
| 0.3 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.1 |
| 0.5 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.1 |
| 0.7 | 15.7 | 18 | 29.6 | 15.9 | 18 | 32.2 |
| 1 | 15.7 | 18 | 29.5 | 15.9 | 18 | 32.1 |
| 1.5 | 15.7 | 18 | 29.8 | 15.9 | 18 | 31.8 |
| 2 | 15.7 | 18 | 30.0 | 15.9 | 18 | 31.6 |
| 3 | 15.8 | 18 | 30.3 | 15.9 | 18 | 31.2 |
| 5 | 15.8 | 18 | 30.3 | 15.9 | 18 | 30.7 |

The worst sample falls below the 30 dB row at every IF and corner listed. At 0.5 MHz, 12 of 20 samples at tt and 8 of 20 samples at ss_hot are below it. The largest phase error there, 0.46 degrees, would alone allow 48 dB, and the largest gain ratio, 2.88 dB, 15.7 dB.

Gain ratio and phase error over the samples at 0.5 MHz:

| Corner | Gain ratio, least to greatest (dB) | Phase error, least to greatest (deg) |
|---|---|---|
| tt | -2.882 to 1.571 | -0.275 to 0.453 |
| ss_hot | -2.808 to 1.516 | -0.257 to 0.457 |

The transistor figure was not given: this record was written without a run of the quadrature bench (`signoff sim signoff/seltap_iq.toml quadrature --corner tt`). The model's plain run at tt, with both paths alike, reads the 80 dB ceiling there.

The runs took 53.6 CPU-minutes with two simulations at a time.

## Command

    make image_rejection

It writes build/image_rejection.toml (signoff/seltap.toml with the image_rejection bench, `python3 -m model.quadrature --image-if ...`) and runs `signoff sim build/image_rejection.toml image_rejection --corner CORNER --samples 20 -j 2` at tt and ss_hot, and the same at tt without --samples for the plain run. `make image_rejection TRANSISTOR_IQ=FILE` adds the transistor figure from the quadrature bench's log or values.csv (with TRANSISTOR_IQ_ROW naming its row). This file and runs/image_rejection.csv are written by tools/image_rejection.py.
