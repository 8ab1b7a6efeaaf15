# Phase arrangements of the quadrature receiver

One set of rotation phases can serve both paths only if every slot boundary falls in the quarter LO period where both mixer nodes sit on their dump nodes: after Q's LO falls and before I's LO rises, at the switch gates. A second set of phases for Q, a quarter period behind the first, keeps each path's boundaries in the middle of its own LOB half-cycle, as in the single path, but costs 14 more ports and a second phase generator in the SoC. `make phases` runs the quadrature bench of signoff/seltap_iq.toml (one set, cells/seltap_iq.spice) and benches/quadrature_two_sets.sp (the same bench with the second set) at ss_cold and ff_hot. In both, LO_I and the first set keep the single path's timing at the pins and LO_Q follows 278 ps later. The bench takes a tone at f_LO + 0.5 MHz, fits both IF outputs over 0.6 to 2.6 us, and measures the margins of every slot boundary from the 50% crossings of the LO lines at the switch gates and of the phase lines at the core.

## Results

`make phases` at commit 5a3c5fd (schematic blocks, extracted core, both paths with their own bias blocks; their TA gate lines were joined afterwards, in commit 6ed84fb, which leaves the nominal circuit as it was because both lines sit at the same voltage). The tt line is bench quadrature at tt in a run of its own at commit cd54bfb, the same deck.

| Arrangement | Corner | Q gain (dB) | Q over I (dB) | Phase error (deg) | Image rejection (dB) | LO_Q falls before the old phase falls (ps) | New phase rises before LO_I rises (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| one set | tt | 38.19 | -0.065 | +0.08 | 48.4 | 30.6 | 106.4 | 35.1 |
| one set | ss_cold | 38.82 | -0.000 | -0.05 | 67.8 | 41.9 | 17.6 | 33.8 |
| one set | ff_hot | 37.12 | -0.065 | +0.12 | 48.2 | 22.4 | 139.1 | 39.5 |
| second set | ss_cold | 38.82 | -0.036 | -0.02 | 53.6 | 319.9 | 19.4 | 34.4 |
| second set | ff_hot | 37.16 | -0.033 | +0.03 | 54.4 | 300.8 | 133.0 | 41.0 |

Both arrangements balance I and Q within 0.07 dB and 0.12 degrees, and the image rejection of the nominal circuit stays above 48 dB in both: 67.8 and 48.2 dB with one set at ss_cold and ff_hot, 53.6 and 54.4 dB with the second set. The one set costs timing margin on Q's side only: Q's LO falls 22 to 42 ps before the old phase falls, where the second set leaves about 300 ps. On I's side both arrangements have the single path's own margin, 17.6 to 19.4 ps at ss_cold, because the phase drivers delay the phases about 80 ps more than the LO buffers delay the LO. The one set was chosen, with no ports added.

## How the timing was found

A first version of the bench moved LO_I an eighth of a period earlier against the phases, to centre the boundaries in the quarter period as counted at the pins. At the gates the new phase then rose 34 ps after I's LO at tt, 113 ps after it at ss_cold and 4 ps after it at ff_hot (doc/failures.md). From those margins, the LO offset that balances the worst corners lies 6 ps from the single path's timing, which was kept.

## Command

    make phases

It writes build/phases.toml (signoff/seltap_iq.toml with the second bench and a stretch row on each bench's Q gain, so that signoff runs both at these corners) and runs the four simulations side by side. `signoff sim` judges every row at the corner it is given, so the log reads the power row as missed at ff_hot (12.34 mW at 1.98 V), where the specification sets power at tt only.
