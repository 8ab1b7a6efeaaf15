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
