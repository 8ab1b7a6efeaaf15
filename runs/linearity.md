# Linearity of the receive chain from the TA's transfer curve

We estimate the chain's 1 dB compression point and IIP3 from the TA's transfer curve alone, taking the switches, capacitors and OTAs after the TA as linear.

benches/ta_transfer.sp drives both TAs with the bias block and a 50 ohm source per side at 0.9 V, with each mixer node held at V_cm = 0.3 V by a 0 V-referenced source. A differential tone at 900.5 MHz is swept over 20 amplitudes from 1 to 300 mV per side at the source. Every amplitude is a transient from the operating point that keeps 6 periods after 1 us of settling, by which the TA's bias nodes have settled under the tone (with 4 ns, g3 read about a sixth low at tt). measure/ta_transfer.py fits the fundamentals of the differential held-node current (I1) and of the differential pin voltage (A), then fits I1 = g1 A + 3/4 g3 A^3 + 5/8 g5 A^5 to the points whose gain is within 0.5 dB of the small-signal one. The quintic term is needed because the cubic fit's g3 moves by a quarter between a 0.2 dB and a 1 dB fit range at tt. P1dB is read from the measured curve, where I1 falls 1 dB below g1 A, and IIP3 is sqrt(4/3 |g1/g3|).

Pin amplitudes are differential. They are referred to the available power of the 100 ohm differential source through the pin/source ratio at the smallest amplitude (0.926 at tt). 0 dBm is a differential open-circuit amplitude of 894 mV at the source.

## Results

`make linearity` at commit 1082ce9, schematic of the TA and bias cells. Every figure is an estimate of the chain from the TA's transfer curve on the schematic.

| Corner | g1 (mS) | g3 (A/V^3) | P1dB at the pin (mV) | P1dB (dBm) | IIP3 at the pin (mV) | IIP3 (dBm) | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 18.35 | -0.0397 | 308 | -8.6 | 785 | -0.5 | 166 s |
| ss_cold | 22.04 | -0.1219 | 159 | -14.3 | 491 | -4.5 | 166 s |
| ss_hot | 17.68 | -0.0460 | 252 | -10.3 | 716 | -1.2 | 163 s |
| ff_hot | 14.68 | -0.0203 | 372 | -7.0 | 981 | 1.4 | 166 s |

## Command

    make linearity

It writes build/ta_transfer.toml (signoff/seltap.toml with the ta_transfer bench) and runs `signoff sim build/ta_transfer.toml ta_transfer --corner CORNER` at each corner, then `python3 tools/linearity_report.py`.
