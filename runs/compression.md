# Compression and blocker desense of the receive chain

Two parts of the chain can limit its large-signal range. A tone in band reaches the IF output with about 39 dB of gain, and if_p and if_n sit at V_cm = 0.3 V with an OTA whose NMOS driver cannot pull either side below vss, so each side can swing only about 0.25 V down. A blocker at f_LO + 20 MHz is rejected by the sampling filters only after the mixer has put it on the history capacitors, so it meets the TA's limit and the headroom of the mixer and history nodes, which also sit at V_cm, before it reaches the output. A small tone beside it then loses gain (desense). We measure both on the whole chain and state them separately.

## Bench and method

benches/compression.sp is the conversion deck with the tone amplitude (arf) and the blocker amplitude (ablocker) as parameters, and each level is its own run (`signoff sim ... --at arf=5.03m`). The tone is at f_LO + 0.5 MHz and the blocker at f_LO + 20 MHz, with f_LO = 900 MHz. measure/compression.py fits the tones at the source, the pin and the IF output over one 0.5 MHz period from 0.6 us to 2.6 us, as the conversion bench does, and adds the tone's second and third harmonics to the output fit because clipping makes them. The gain is the IF amplitude over the tone's amplitude at the pin, as in the conversion gain row.

The in-band sweep runs one tone at 5 levels, the smallest of them 0.4 mV (-67 dBm), which is the small-signal reference. The desense sweep keeps the 0.4 mV tone and adds the blocker at 8 levels, and its reference is the same 0.4 mV run without a blocker. Each 1 dB point is interpolated between the two levels around it, with the gain's linear ratio taken as a straight line in input power. That is exact for a cubic and within 0.2 dB of a hard clip at 3 dB steps. A sweep that never loses 1 dB says so, with its highest level.

The lowest IF side shows an output reaching vss. The IF common mode and the lowest history node show a blocker driving the history nodes below vss, which pulls the common mode of the core and the outputs down, while the TA's own compression takes gain with neither.

Levels follow the convention of `make linearity`. Pin amplitudes are differential and are taken back to the 100 ohm differential source by the pin/source ratio of the smallest run of each sweep, and a level is that source's available power, so 0 dBm is a differential open-circuit amplitude of 894 mV.

## Results

`make compression` at commit acf3b4e, on the whole chain with the drawn core extracted (capacitance only) and the other cells as schematics. The 26 runs took 61 CPU-minutes in all.

| Corner | Small-signal gain (dB) | In-band 1 dB compression | Blocker for 1 dB desense | CPU time |
|---|---|---|---|---|
| tt | 38.24 | -37.9 dBm | -28.6 dBm | 32.6 min |
| ss_hot | 36.41 | -37.4 dBm | -27.7 dBm | 28.5 min |

### tt

In band the gain falls 1 dB at -37.9 dBm (10.45 mV at the pin), and the 0.4 mV tone loses 1 dB beside a blocker of -28.6 dBm (30 mV at the pin). The pin/source ratio is 0.918 for the tone and 0.911 for the blocker.

| Tone (dBm) | Tone at the pin (mV) | IF (mV) | Gain (dB) | Change (dB) | Lowest IF side (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| -67.0 | 0.367 | 30.0 | 38.24 | +0.00 | 0.294 | 0.300 | 166 s |
| -45.0 | 4.617 | 374.9 | 38.19 | -0.05 | 0.121 | 0.119 | 171 s |
| -42.0 | 6.516 | 526.1 | 38.14 | -0.10 | 0.041 | 0.037 | 148 s |
| -39.0 | 9.168 | 697.7 | 37.63 | -0.62 | 0.010 | -0.032 | 159 s |
| -36.0 | 12.989 | 843.8 | 36.25 | -1.99 | 0.009 | -0.083 | 137 s |

| Blocker (dBm) | Blocker at the pin (mV) | Tone's gain (dB) | Change (dB) | Blocker at the IF (mV) | IF common mode (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| none | 0 | 38.24 | +0.00 | 0.0 | 0.319 | 0.300 | as above |
| -30.0 | 25.8 | 38.03 | -0.22 | 20.5 | 0.328 | 0.214 | 151 s |
| -28.0 | 32.5 | 36.76 | -1.48 | 26.1 | 0.266 | 0.131 | 150 s |
| -26.0 | 40.9 | 35.06 | -3.18 | 33.4 | 0.147 | -0.019 | 145 s |
| -24.5 | 48.7 | 30.66 | -7.58 | 41.0 | 0.088 | -0.116 | 145 s |
| -23.7 | 53.1 | 27.13 | -11.12 | 45.1 | 0.078 | -0.146 | 145 s |
| -23.0 | 57.8 | 25.44 | -12.80 | 49.2 | 0.072 | -0.175 | 150 s |
| -21.5 | 68.8 | 24.83 | -13.41 | 57.2 | 0.063 | -0.228 | 148 s |
| -20.0 | 81.6 | 23.63 | -14.62 | 63.9 | 0.054 | -0.287 | 142 s |

### ss_hot

In band the gain falls 1 dB at -37.4 dBm (10.89 mV at the pin), and the 0.4 mV tone loses 1 dB beside a blocker of -27.7 dBm (33 mV at the pin). The pin/source ratio is 0.907 for the tone and 0.902 for the blocker.

| Tone (dBm) | Tone at the pin (mV) | IF (mV) | Gain (dB) | Change (dB) | Lowest IF side (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| -67.0 | 0.363 | 24.0 | 36.41 | +0.00 | 0.332 | 0.340 | 125 s |
| -45.0 | 4.561 | 297.8 | 36.30 | -0.11 | 0.193 | 0.191 | 118 s |
| -42.0 | 6.437 | 414.4 | 36.18 | -0.23 | 0.123 | 0.120 | 121 s |
| -39.0 | 9.063 | 567.4 | 35.93 | -0.48 | 0.030 | 0.022 | 123 s |
| -36.0 | 12.855 | 697.4 | 34.69 | -1.72 | 0.016 | -0.045 | 126 s |

| Blocker (dBm) | Blocker at the pin (mV) | Tone's gain (dB) | Change (dB) | Blocker at the IF (mV) | IF common mode (V) | Lowest history node (V) | CPU time |
|---|---|---|---|---|---|---|---|
| none | 0 | 36.41 | +0.00 | 0.0 | 0.362 | 0.340 | as above |
| -30.0 | 25.5 | 36.14 | -0.27 | 17.3 | 0.387 | 0.279 | 141 s |
| -28.0 | 32.1 | 35.49 | -0.92 | 21.4 | 0.382 | 0.245 | 136 s |
| -26.0 | 40.4 | 34.74 | -1.67 | 27.1 | 0.316 | 0.157 | 139 s |
| -24.5 | 48.1 | 34.26 | -2.15 | 32.5 | 0.222 | 0.050 | 138 s |
| -23.7 | 52.4 | 33.45 | -2.96 | 35.5 | 0.166 | -0.011 | 133 s |
| -23.0 | 57.1 | 31.00 | -5.41 | 38.7 | 0.125 | -0.065 | 132 s |
| -21.5 | 67.9 | 25.30 | -11.11 | 44.9 | 0.089 | -0.136 | 141 s |
| -20.0 | 80.6 | 22.74 | -13.67 | 50.5 | 0.074 | -0.187 | 139 s |

## Command

    make compression

It writes build/compression.toml (signoff/seltap.toml with the compression bench), runs every level at each corner of COMPRESSION_CORNERS two at a time, and then `python3 tools/compression_report.py`, which writes this file. The levels are COMPRESSION_TONES and COMPRESSION_BLOCKERS in the Makefile.
