# Calibration of the model with an in-band tone at the pins

An in-band signal that the LNA passes during calibration reaches the comparator through the mute. The model's calibration bench (model/calibration.py with --tone-mv) adds a differential tone at f_LO + 0.5 MHz at the pins of the model, which the model scales by the mute ratio of its own TA block run while mute is high. Each mismatch sample starts the tone at a phase drawn from its seed, and the state machine's RTL decides each step by one strobe, as in the product. Once the mixer is unmuted the tone passes at full gain, so the held offset is read from the sweep of every code at the final code, without the tone.

Amplitudes are differential at the pins. They are referred to the available power of the 100 ohm source through a pin/source ratio of 0.907, as in the linearity record. The chain's in-band compression level at ss_hot is taken as -37.4 dBm (10.94 mV at the pins).

## Results

`make calibration_tone` at commit caf26c4, model with its block runs at ss_hot (schematic cells, extracted core), 20 mismatch samples. The TA's mute attenuation over the samples is 79.2 to 79.4 dB. The offset row allows 4 mV, worst of 20 samples.

| Tone at the pins (mV) | Source power (dBm) | Worst held offset (mV) | Worst sample | Samples over 4 mV |
|---|---|---|---|---|
| 0 |  | 1.96 | 5 | 0 |
| 10.94 (compression) | -37.4 | 1.96 | 5 | 0 |
| 43 | -25.5 | 2.01 | 4 | 0 |
| 86 | -19.5 | 2.01 | 4 | 0 |
| 170 | -13.6 | 2.01 | 4 | 0 |
| 250 | -10.2 | 3.42 | 19 | 0 |
| 350 | -7.3 | 4.71 | 5 | 1 |
| 500 | -4.2 | 4.71 | 5 | 1 |

The largest tone at which the offset row still holds is 250 mV at the pins (-10.2 dBm); the next one listed fails it.

The run took 6.7 CPU-minutes with two simulations at a time.

## Command

    make calibration_tone

It writes build/calibration_tone.toml (signoff/seltap.toml with the calibration_tone bench) and runs `signoff sim build/calibration_tone.toml calibration_tone --corner ss_hot --samples 20 -j 2`, then `python3 tools/calibration_tone.py report`, which writes this file.
