# CPU time of the benches

Wall minutes of each simulation in the CI run of commit edf9efe on this 8-core machine, from the times of the files in each run's folder. Eight CI simulations ran at once, beside one or three others, so each took somewhat longer than it would alone.

| Bench | Runs | Minutes, longest run | Minutes, all runs |
|---|---|---|---|
| supply (8 mismatch samples at tt) | 8 | 26 | 199 |
| startup | 4 | 24 | 95 |
| conversion | 4 | over 30 (cut off at the bench's limit, then 30) | over 120 |
| comparator (20 mismatch samples and 4 corners) | 24 | under 1 | under 6 |
| dac, noise, stability, transconductor, op, logic | 4 each, logic 1 | under 1 | under 5 |
| all | | | over 425 |

While designing, a conversion run took 22 to 29 minutes beside two to four other simulations.
Outside CI, `make steps` took 19.4 minutes for each run and `make cosim` 77.4 CPU-minutes.

The whole is over twice the 200 CPU-minutes that the design review set (R5), so the budget stands on the pending list. One whole run on two cores (`taskset -c 0,1`) was not made.
