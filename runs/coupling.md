# Coupling between the quadrature receiver's paths

The two paths of seltap_iq share the RF pins, the phase inputs, the ibias pin and the TA gate line. `make coupling` runs benches/coupling.sp at tt: the quadrature bench of signoff/seltap_iq.toml with a lone path beside the receiver, the single path on its own supply, bias, LO, phases and 100 ohm source with I's timing and settled state. The gain of I with Q running, less the lone path's gain, both referred to their own pins, is what Q's running does to I. The lone path's pins also give the loss that the second TA pair adds at the receiver's pins. CI runs the receiver without the lone path, because the lone path added about 80% to the two-path run's CPU time (26.4 against 14.6 CPU-minutes below), and the receiver's own rows do not need it.

## Results

`make coupling` on the working tree that was then committed as d42421f with this record (the receiver's benches as in CI, extracted core, every other block on the schematic), alone on this machine beside one other simulation: 26.4 CPU-minutes (1586 s user, from `time`).

| Figure | Value | Limit |
|---|---|---|
| Gain of I with Q running | 38.254 dB | |
| Gain of the lone path | 38.273 dB | |
| Gain of I with Q running, over the lone path | -0.019 dB | within 0.1 dB |
| Pins' amplitude, receiver (0.4 mV at the source) | 0.323 mV | |
| Loss at the pins from the second TA pair, against the lone path | 1.12 dB | |

The same run gave Q 38.189 dB, Q over I -0.065 dB, a phase error of +0.11 degrees and 48.3 dB of nominal image rejection. The quadrature bench alone, at the same commit, gave 38.268 and 38.210 dB, -0.058 dB, +0.24 degrees and 48.1 dB in 14.6 CPU-minutes. The two differ by up to 0.13 degrees of phase, which is the spread that a different set of time points gives this fit. The earlier CI run of commit d73f50d, which ran the lone path inside bench quadrature, read -0.019 dB and 1.12 dB.

## Command

    make coupling

It writes build/coupling.toml (signoff/seltap_iq.toml with bench coupling and its row) and runs that bench at tt.
