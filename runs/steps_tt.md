# Steps bench, muted and unmuted, at tt

The steps bench (benches/steps.sp) reads the output step for one code up, the half unit's step and G_H from a current step into the history nodes, muted as during calibration and once with the RF connected (design review R3 and R4). It takes 2.4 us of the whole chain, too long for CI, so `make steps` runs it at tt from a configuration written into build/. The figures below are schematic simulations at tt with the cells of commit "Steps bench muted with settled reads, README, pending list", made by `signoff sim` with the bench then listed in signoff/seltap.toml, the muted one with `--corner tt` and the other with `--corner tt --at unmuted=1`.

| Figure | Muted | Unmuted |
|---|---|---|
| Output step for one code up (code_step_mv) | 0.84214 mV | 0.84203 mV |
| Half unit's step (half_step_mv) | -0.40581 mV | -0.40567 mV |
| half_ratio | -0.48188 | -0.48178 |
| G_H from a 2 uA step into each history node (gh_us) | 59.591 uS | 59.583 uS |

The step unmuted over muted is 0.99987, within the 3 percent that R3 asks. With the dump nodes buffered from the history nodes, the mixer node's load does not reach the history node, so muting the RF cannot change alpha.
