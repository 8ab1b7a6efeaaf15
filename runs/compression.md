# Compression and blocker desense of the receive chain

Two parts of the chain can limit its large-signal range. A tone in band reaches the IF output with about 39 dB of gain, and if_p and if_n sit at V_cm = 0.3 V with an OTA whose NMOS driver cannot pull either side below vss, so each side can swing only about 0.25 V down. A blocker at f_LO + 20 MHz is rejected by the sampling filters only after the mixer has put it on the history capacitors, so it meets the TA's limit and the headroom of the mixer and history nodes, which also sit at V_cm, before it reaches the output. A small tone beside it then loses gain (desense). We measure both on the whole chain and state them separately.

## Bench and method

benches/compression.sp is the conversion deck with the tone amplitude (arf) and the blocker amplitude (ablocker) as parameters, and each level is its own run (`signoff sim ... --at arf=5.03m`). The tone is at f_LO + 0.5 MHz and the blocker at f_LO + 20 MHz, with f_LO = 900 MHz. measure/compression.py fits the tones at the source, the pin and the IF output over one 0.5 MHz period from 0.6 us to 2.6 us, as the conversion bench does, and adds the tone's second and third harmonics to the output fit because clipping makes them. The gain is the IF amplitude over the tone's amplitude at the pin, as in the conversion gain row.

The in-band sweep runs one tone at 5 levels, the smallest of them 0.4 mV (-67 dBm), which is the small-signal reference. The desense sweep keeps the 0.4 mV tone and adds the blocker at 5 levels, and its reference is the same 0.4 mV run without a blocker. Each 1 dB point is interpolated between the two levels around it, with the gain's linear ratio taken as a straight line in input power. That is exact for a cubic and within 0.2 dB of a hard clip at 3 dB steps. A sweep that never loses 1 dB says so, with its highest level.

The lowest IF side shows an output reaching vss. The IF common mode and the lowest history node show a blocker driving the history nodes below vss, which pulls the common mode of the core and the outputs down, while the TA's own compression takes gain with neither.

Levels follow the convention of `make linearity`. Pin amplitudes are differential and are taken back to the 100 ohm differential source by the pin/source ratio of the smallest run of each sweep, and a level is that source's available power, so 0 dBm is a differential open-circuit amplitude of 894 mV.

## Results

`make compression` at commit 5b307a6, on the whole chain with the drawn core extracted (capacitance only) and the other cells as schematics. The 10 runs took 22 CPU-minutes in all.

| Corner | Small-signal gain (dB) | In-band 1 dB compression | Blocker for 1 dB desense | CPU time |
|---|---|---|---|---|
| tt | 39.41 | -39.4 dBm | between -24.5 and -23.0 dBm | 21.8 min |

### tt

In band the gain falls 1 dB at -39.4 dBm (8.78 mV at the pin), and the 0.4 mV tone loses 1 dB beside a blocker between -24.5 and -23.0 dBm, where its gain falls too steeply to interpolate. The pin/source ratio is 0.914 for the tone and 0.906 for the blocker.

| Tone (dBm) | Tone at the pin (mV) | IF (mV) | Gain (dB) | Change (dB) | Lowest IF side (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| -67.0 | 0.366 | 34.1 | 39.41 | +0.00 | 0.295 | 0.297 | 135 s |
| -45.0 | 4.595 | 428.0 | 39.38 | -0.02 | 0.092 | 0.088 | 137 s |
| -42.0 | 6.484 | 597.4 | 39.29 | -0.12 | 0.013 | 0.000 | 136 s |
| -39.1 | 9.115 | 744.8 | 38.25 | -1.16 | 0.010 | -0.051 | 135 s |
| -36.0 | 12.905 | 872.5 | 36.60 | -2.81 | 0.009 | -0.110 | 124 s |

| Blocker (dBm) | Blocker at the pin (mV) | Tone's gain (dB) | Change (dB) | Blocker at the IF (mV) | IF common mode (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| none | 0 | 39.41 | +0.00 | 0.0 | 0.316 | 0.297 | as above |
| -26.0 | 40.6 | 39.72 | +0.31 | 36.6 | 0.317 | 0.126 | 124 s |
| -24.5 | 48.3 | 38.89 | -0.52 | 43.9 | 0.232 | 0.006 | 129 s |
| -23.0 | 57.5 | 34.33 | -5.08 | 56.4 | 0.139 | -0.139 | 129 s |
| -21.5 | 68.5 | 27.41 | -12.00 | 71.0 | 0.123 | -0.213 | 130 s |
| -20.0 | 81.3 | 25.59 | -13.82 | 84.1 | 0.118 | -0.275 | 127 s |

## Command

    make compression

It writes build/compression.toml (signoff/seltap.toml with the compression bench), runs every level at each corner of COMPRESSION_CORNERS two at a time, and then `python3 tools/compression_report.py`, which writes this file. The levels are COMPRESSION_TONES and COMPRESSION_BLOCKERS in the Makefile.
