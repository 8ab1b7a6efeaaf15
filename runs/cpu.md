# CPU time of the benches

CPU minutes of each simulation in the CI run of commit 0565952 (`.ci/run` in a fresh clone on this 8-core machine, 38 minutes of wall time). They were read from `ps` every 5 seconds while the run went on, so each figure is up to 5 seconds short. The runs shorter than that are given by the wall time between the first and last files of their folders.

| Bench | Runs | CPU minutes, longest run | CPU minutes, all runs |
|---|---|---|---|
| supply (8 mismatch samples at tt) | 8 | 17.0 | 124 |
| conversion | 4 | 22.1 | 85 |
| startup | 4 | 13.2 | 52 |
| comparator (20 mismatch samples and 4 corners) | 24 | 0.2 | 2.2 |
| dac | 4 | 0.5 | 1.3 |
| noise, stability, transconductor | 4 each | 1 to 3 seconds of wall time each | under 1 |
| logic (Icarus) and the pytest tests | 1 each | 2 and 23 seconds of wall time | under 1 |
| all | | | about 265 |

Outside CI, `make floor` took 18.8 minutes of wall time beside the CI run, `make steps` 19.4 minutes for each of its two runs and `make cosim` 77.4 CPU-minutes.

The whole is about a third over the 200 CPU-minutes that the design review set (R5), so the budget stands on the pending list. The supply bench alone takes almost half. One whole run on two cores (`taskset -c 0,1`) was not made.

## Where the time goes

A 0.3 us piece of the conversion deck at tt (cells of commit 0565952, run alone with `rusage all`) took 92.8 CPU-seconds for 17,210 time points, 17 ps apiece, with 35 rejected. The step is set by the breakpoints of the PULSE sources (two LO sources with 40 ps edges and fourteen phases), not by the 40 ps step limit: raising the limit to 100 ps saved 9 percent (84.0 s), trtol = 20 saved 3 percent (89.9 s), and method = gear cost 6 percent more (98.5 s, 1,406 rejected points). None of these is in the benches. The shortened supply record that the plan asks for (0.5 us of settling and one period) would save about 31 minutes if the initial offset of code 111111 were settled by other means, and a 1.5 us start-up record about 13; with both, CI would still take about 220 CPU-minutes.
