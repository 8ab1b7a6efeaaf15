# Calibration of the model with an in-band tone at the pins

An in-band signal that the LNA passes during calibration reaches the comparator through the mute. The model's calibration bench (model/calibration.py with --tone-mv) adds a differential tone at f_LO + 0.5 MHz at the pins of the model, which the model scales by the mute ratio of its own TA block run while mute is high. Each mismatch sample starts the tone at a phase drawn from its seed, and the state machine's RTL decides each step by the majority of three strobes. Once the mixer is unmuted the tone passes at full gain, so the held offset is read from the sweep of every code at the final code, without the tone.

Amplitudes are differential at the pins. They are referred to the available power of the 100 ohm source through a pin/source ratio of 0.924, as in the linearity record. The chain's in-band compression level at ss_hot is taken as -40.6 dBm (7.713 mV at the pins).

## Results

`make calibration_tone` at commit 66e2233, model with its block runs at ss_hot (schematic cells, extracted core), 20 mismatch samples. The TA's mute attenuation over the samples is 70.0 to 70.2 dB. The offset row allows 4 mV, worst of 20 samples.

| Tone at the pins (mV) | Source power (dBm) | Worst held offset (mV) | Worst sample | Samples over 4 mV |
|---|---|---|---|---|
| 0 |  | 1.62 | 8 | 0 |
| 7.713 (compression) | -40.6 | 2.25 | 15 | 0 |
| 20 | -32.3 | 2.42 | 5 | 0 |
| 43 | -25.7 | 2.42 | 5 | 0 |
| 86 | -19.7 | 3.28 | 5 | 0 |
| 130 | -16.1 | 4.59 | 19 | 2 |
| 170 | -13.7 | 5.78 | 4 | 5 |
| 220 | -11.5 | 5.95 | 15 | 8 |

The largest tone at which the offset row still holds is 86 mV at the pins (-19.7 dBm); the next one listed fails it.

The run took 5.6 CPU-minutes with two simulations at a time.

## Command

    make calibration_tone TONE_COMPRESSION_DBM=-40.6

It writes build/calibration_tone.toml (signoff/seltap.toml with the calibration_tone bench) and runs `signoff sim build/calibration_tone.toml calibration_tone --corner ss_hot --samples 20 -j 2`, then `python3 tools/calibration_tone.py report`, which writes this file.
