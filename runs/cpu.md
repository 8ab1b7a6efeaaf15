# CPU time of the benches

## The quadrature receiver

signoff/seltap_iq.toml adds to CI one two-path transistor run at tt (bench quadrature, 2.6 us), the model's calibration of both paths at 20 samples and 4 corners (each run makes both paths' block runs), the two-path start-up at ss_cold (1.3 us) and an AC run of the joined replica loops at 4 corners. The test command runs it beside signoff/seltap.toml. Its runs on this machine alone (`signoff sim`, one to eight other simulations beside them) took:

| Bench | Runs | CPU minutes each | Budget in CI |
|---|---|---|---|
| quadrature (both paths, 2.6 us) | 1 | 14.6 (35 to 41 with the lone path, which is now `make coupling`) | 45 |
| calibration (model, both paths' block runs) | 24 | 0.9 to 1.0 | 25 in all |
| startup_iq (both paths, 1.3 us, ss_cold) | 1 | 8.6 to 9.1 | 13 |
| stability_iq (AC) | 4 | under 0.2 | 1 in all |
| logic (both state machines, now two benches each) | 1 | about 0.6 | 1 |

That is about 85 CPU-minutes more than the CI of fd10af0, which took 122.8 CPU-minutes on this machine (below), and signoff/seltap.toml itself is unchanged.

### Two cores

The CI run of commit 5cfd124 (`.ci/run` in a fresh clone beside ../shared, CI=true and an empty HOME, under `taskset -c 0,1`, with nothing else of this project running except a 5-second /proc sampler on core 7) took 81.5 minutes of wall time and 150.5 CPU-minutes (8905.2 user and 123.2 system, from `time`). 284 tests passed, and core, seltap and seltap_iq ended SIGNOFF PASS with every row met and all six planted faults caught. That is inside the 110 minutes that the slower of the two earlier machines leaves CI and inside twice the 69.6 minutes that fd10af0's CI took on this machine. The quadrature bench no longer carries a lone path (the coupling and the pin loss are `make coupling`, `runs/coupling.md`), which took it from about 35 to 16 CPU-minutes. As sampled:

| Bench | Configuration | CPU minutes, as sampled |
|---|---|---|
| supply (8 samples) | seltap | 27.7 |
| conversion | seltap | 24.8 |
| quadrature | seltap_iq | 16.0 |
| calibration (20 samples and 4 corners) | seltap_iq | 12.5 |
| model | seltap | 10.0 |
| startup_iq | seltap_iq | 8.8 |
| calibration (20 samples and 4 corners) | seltap | 8.0 |
| startup | seltap | 7.6 |
| faults (ota_miller_quarter, dac_step_tenth, step_last_two, q_decision_from_i) | seltap | 6.2 |
| core and fault core_buffer_shield | core | 6.4 |
| the rest (comparator, flow, dac, logic, stability, stability_iq, op, noise, DRC, pytest, signoff) | | about 5 |
| sampled in all | | 133.7 |
| all, by `time` | | 150.5 |

The 17 CPU-minutes that the sampler missed are processes shorter than its 5 seconds, most of them the model's block runs.

The earlier run below, of commit 033d707, still carried the lone path.

The CI run of commit 033d707 under `taskset -c 0,1` failed: the quadrature bench had not finished after its 60 minutes of wall time (doc/failures.md). At the same time, a fresh clone of commit fd10af0 ran its CI under `taskset -c 2,3` on the same machine and took 69.6 minutes of wall time and 122.8 CPU-minutes (7270.6 user, 99.3 system, from `time`), with SIGNOFF PASS for core and seltap. So the budget on this machine, measured beside the run it judges, is 139 minutes. The same commit took 54.9 minutes alone on the slower of the two machines recorded before; how much of the difference comes from sharing this machine with the other run was not measured. A 5-second /proc sampler read the run of 033d707 until it was stopped at 95 minutes, 85 minutes in: supply 49.3, quadrature 34.9 (not finished), conversion 32.9, the receiver's calibration 17.9, startup_iq 12.5, core 6.2 and the path's calibration 3.3 CPU-minutes, 158.9 in all, with the path's model, start-up, calibration, faults, logic and flow still to run. At that pace the run would have ended at about 115 to 120 minutes, inside the 139 minutes measured beside it but not inside the 110 minutes of the slower machine alone. The configuration now starts the two-path run first. A run under `taskset -c 0,1` with that order has not been made.

### Eight cores

The CI run of commit d73f50d (`.ci/run` in a fresh clone with an empty HOME, all eight cores, nothing else of this project running) took 37.6 minutes of wall time and 172.9 CPU-minutes (10243.5 user and 133.3 system, from `time`), with 281 tests passed and SIGNOFF PASS for core, seltap and seltap_iq. The same /proc sampler read it every 5 seconds:

| Bench | Configuration | CPU minutes, as sampled |
|---|---|---|
| supply (8 samples) | seltap | 32.1 |
| conversion | seltap | 22.6 |
| quadrature | seltap_iq | 27.6 |
| calibration (20 samples and 4 corners) | seltap_iq | 15.0 |
| model | seltap | 10.4 |
| startup | seltap | 9.7 |
| startup_iq | seltap_iq | 8.1 |
| calibration (20 samples and 4 corners) | seltap | 6.3 |
| fault dac_step_tenth | seltap | 5.1 |
| core and fault core_buffer_shield | core | 5.9 |
| the rest (comparator, dac, logic, the other faults, stability, stability_iq, flow, pytest, signoff) | | about 7 |

On eight cores the path's runs beside it left the two-path run less than a core until signoff/seltap.toml ended, 29 minutes in, so that run set the wall time.

## Final CI run of the single path

The CI run of commit 4bc638c (`.ci/run` in a fresh clone with an empty HOME, under `taskset -c 0,1`, so on two of this machine's eight cores) took 28.1 minutes of wall time and 49.5 CPU-minutes in all (49.1 user and 0.4 system, from `time` around `.ci/run`), against the 110 minutes that a two-core machine leaves CI and the 200 CPU-minutes that design review R5 and R13 set. Both configurations ended SIGNOFF PASS. Each process under the clone was read from /proc with its working folder every 5 seconds while the run went on, so each run is up to 5 seconds short, and runs shorter than that are mostly missed. The whole-chain benches simulate the extracted core.

| Bench | Runs | CPU minutes, as sampled |
|---|---|---|
| supply (8 mismatch samples at tt) | 8 | 12.4 |
| conversion | 4 | 8.3 |
| model (its 1.3 us transistor run and block runs) | 4 | 4.2 |
| startup | 4 | 3.9 |
| calibration (20 mismatch samples and 4 corners) | 24 | 2.6 |
| fault dac_step_tenth (the offset row's 20 samples) | 20 | 1.9 |
| core (signoff/core.toml, 3 corners) | 3 | 1.7 |
| fault core_buffer_shield (the core's rows at 3 corners) | 3 | 1.6 |
| flow | 1 | 0.5 |
| fault step_last_two | 4 | 0.4 |
| comparator (20 mismatch samples and 4 corners) | 24 | 0.4 |
| logic, with its pytest runs and Icarus | | 0.4 |
| the rest (stability, noise, op, ota, transconductor, dac, KLayout, Magic, netgen, signoff, pytest) | | about 0.6 |
| sampled in all | | 38.9 |
| all, by `time` | | 49.5 |

The 10.6 CPU-minutes that the sampler missed are processes shorter than its 5 seconds, most of them the block runs of the calibration bench and of the fault dac_step_tenth. The whole-chain benches cost about a third of what they took in the two-core run of commit 1068051 below (conversion 8.3 against 26.3 CPU-minutes, supply 12.4 against 38.5). This run did not look into why. An earlier CI run of the same cells (commit 143704e), which failed only because the planted Miller fault's patch no longer applied, took 32.7 minutes and 57.2 CPU-minutes under `taskset -c 0,1`.

The previous final run, of commit 57b9b91 on all eight cores, took 30.1 minutes of wall time and 168.3 CPU-minutes: supply 50.6, conversion 34.0, model 18.2, startup 16.4, calibration 7.7 and the fault dac_step_tenth 7.3 CPU-minutes, as sampled.

## Before the model

The CI run of commit 86456d9, before the model, the flow and their faults, took 14.5 minutes of wall time and 100.6 CPU-minutes: supply 45.6, conversion 28.2, startup 15.8, comparator 2.7, core 1.9 and dac 1.3 CPU-minutes, and about 4.5 for the rest.

## Two cores

The same check at commit 1068051 (the code of 2490e9d with its documents), `.ci/run` in a fresh clone under `taskset -c 0,1`, took 73.4 minutes of wall time and 135.4 CPU-minutes (133.9 user, 1.5 system), inside the 120 minutes that a two-core machine allows. Its verdicts and figures were those of the 8-core run. With two runs at a time each run costs less CPU than with eight. This time the sampler also read each process's working folder, so the model's runs are counted by bench, though the block runs of a few seconds each are mostly missed:

| Bench | Runs | CPU minutes, as sampled |
|---|---|---|
| supply | 8 | 38.5 |
| conversion | 4 | 26.3 |
| model | 4 | 14.4 |
| startup | 4 | 13.3 |
| calibration | 24 | 6.4 |
| fault dac_step_tenth (the offset row's 20 samples) | 20 | 5.2 |
| core (signoff/core.toml) | 3 | 2.5 |
| comparator | 24 | 1.8 |
| flow | 1 | 1.4 |
| logic, with its pytest runs | | 1.3 |
| fault step_last_two | 4 | 1.0 |
| dac | 4 | 0.8 |
| the rest (stability, noise, op, ota, transconductor, KLayout, Magic, netgen, signoff) | | about 1 |
| sampled in all | | 114.1 |
| all, by `time` | | 135.4 |

The 21 CPU-minutes that the sampler missed are processes shorter than its 5 seconds, most of them the block runs of the calibration bench and of the fault dac_step_tenth. The two-core run before the model (commit 668014b) took 39.3 minutes and 77.6 CPU-minutes.

## Where the time goes

A 0.3 us piece of the conversion deck at tt took 103 CPU-seconds for 17,210 time points, 17 ps apiece. About 70% of it is spent loading the BSIM4 devices, so the count of time points sets the cost. The step is set by the breakpoints of the PULSE sources, not by the 40 ps step limit. The two LO sources put four breakpoints into every 1.1 ns LO cycle, and the fourteen phase sources add about a tenth as many.

## Step options on a 0.3 us piece

Each variant is the deck that `signoff sim` wrote for the conversion bench at tt at commit c80dd67 (schematic, cells as at 0565952), cut to 0.3 us and run by hand with `ngspice -b` under `/usr/bin/time`. Two runs went at a time on the shared 8-core machine, and runs with the same number of time points differed by up to 15% in CPU time, so differences below that are not resolved. The last columns compare the differential output and the power over 0.1 to 0.3 us with the PULSE deck.

| Variant | CPU seconds | Time points | Rejected | Output, largest difference | Power |
|---|---|---|---|---|---|
| PULSE LO, as in the first circuit's CI | 103.3 | 17,210 | 35 | | 7.7075 mW |
| PULSE LO with `.options klu` | 85.5 | 17,210 | 35 | none | unchanged |
| tanh LO | 57.5 | 9,553 | 974 | 0.45 mV | +0.013% |
| tanh LO with KLU | 45.0 | 9,553 | 974 | 0.45 mV | +0.013% |
| smoothed trapezoid LO (softplus corners of 1/10 edge) with KLU | 42.9 | 9,622 | 1,020 | 0.95 mV | +0.007% |
| the same with corners of 1/20 edge | 54.8 | 9,683 | 1,048 | 0.83 mV | +0.006% |
| tanh LO held at 0 until its first edge, with KLU (adopted) | 53.4 | 9,520 | 950 | 0.51 mV | +0.020% |
| adopted, with a 100 ps step limit | 44.7 | 7,342 | 1,845 | 0.22 mV from adopted | +0.16% from adopted |
| adopted, with trtol = 20 | 44.0 | 7,937 | 0 | 0.35 mV from adopted | unchanged |

KLU gave exactly the same waveforms and saved 17%. The behavioural LO (vdd/2 (1 + tanh(k (sin(2 pi f_LO t) - s)))) has no breakpoints and roughly halved the time points. It crosses 10, 50 and 90% of vdd within 0.1 ps of the 40 ps trapezoid, with the same 50 ps gap at half vdd, and it differs only near the rails. The output difference of 0.5 mV is most likely a phase shift of the 0.5 MHz tone (0.22 mV per ps of LO timing at this point of the tone, and the LO crosses a quarter of vdd 2 ps later), not a change of gain: the whole conversion run below agrees with the PULSE LO's figures in the README. Without the hold at 0 the LOB source is high in the operating point, which left a different charge on the coupling capacitors and moved the output common mode by 22 mV over the piece. The step limit and trtol were not adopted, because the CPU time they saved is within the spread of these runs and the 100 ps limit moved the power by 0.16%.

## Whole runs after the changes

Runs by `signoff sim signoff/seltap.toml BENCH --corner CORNER` (schematic), one or two at a time. The CPU time was read from `ps` every 2 seconds, so each figure is up to 2 seconds short.

| Bench | Commit | Corner | Record | CPU minutes | Figures | Before (CI run of 0565952, README) |
|---|---|---|---|---|---|---|
| conversion | 37970bb | tt | 2.6 us | 8.5 | gain 40.138 dB, rejection 40.681 dB, power 7.708 mW | 40.1 dB, 40.7 dB, 7.71 mW |
| startup | 37970bb | tt | 2 us | 7.1 | 0.528 us | 0.53 us |
| startup | 37970bb | ss_cold | 2 us | 6.1 | 0.838 us | 0.84 us |
| startup | 19e1039 | tt | 1.3 us | 3.4 | 0.528 us | 0.53 us |
| supply, without mismatch | b124f1b | tt | 2 us | 6.1 | 51.95 dB (0.0253 mV) | |
| supply, samples 1 and 2 | 935a48f | tt | 2 us | 4.8 and 4.8 | 38.60 and 47.77 dB | 39.5 dB, worst of 8 |
| supply without ripple (floor) | b124f1b | tt | 2 us | 4.9 | 0.0004 mV | 0.0017 mV |

### Conversion window

The window stays at 0.6 to 2.6 us. Over the 2.6 us record at tt, an earlier start moved the figures: from 0.5 us by under 0.02 dB, from 0.4 us by 0.35 dB in rejection. A 1 us window from 0.6 us agreed within 0.03 dB, but it fits terms 0.5 MHz apart over half their beat period, and the budget does not need it.

### Start-up record

The start-up record is cut from 2 us to 1.3 us. Cut at 1.3 us, the 2 us records above read 0.5276 us at tt and 0.8376 us at ss_cold against 0.5276 and 0.8379 us in full, and no node moved by more than 0.16 mV after 1.28 us (vcm at ss_cold). A node settling at the 1 us limit, 1.1 us into the record, still ends ahead of its last tenth, where the measurement refuses to read.

### Supply record

The supply record stays at 2 us with the window from 1 to 2 us, and each sample now starts near its settled state. Shortening it to 0.5 us of settling and one period did not hold. From V_cm the rotating capacitors' floating start pulled the common mode about 100 mV low, and the offset of code 111111 (27.2 mV at the output) and the common mode settle with time constants near 110 and 150 ns. The deck now sets the history, mixer, buffer and rotating-capacitor nodes to their settled values at the deck's code. That does not reach the mismatch offset of a sample, which was -22 mV and +4.6 mV in samples 1 and 2 and settles with the same 110 ns. In the 2 us records of the two samples, windows from 0.5 to 0.9 us read 37.3 to 38.1 dB in sample 1 and 45.2 to 62.0 dB in sample 2, against 38.60 and 47.77 dB from 1 us. The short window was therefore not adopted.

Sample 1 read 38.6 dB in these runs (38.46 dB with only the history, mixer and buffer nodes set), below the 39.5 dB that the CI run of 0565952 gave as the worst of eight; in the final CI run, with the resized OTA and C_H, the worst of the eight is 39.9 dB. The figure also moves by 0.5 dB between the windows from 0.9 and from 1 us, so the measurement's own spread at 0.1 mV of output ripple is near 0.01 mV.
