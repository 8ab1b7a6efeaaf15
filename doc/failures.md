# Design failures

Each failure met while designing, with its cause and fix. Figures are from schematic simulations at tt unless a corner is named.

## Conversion gain of 25.9 dB with a shared dump node at V_cm
The first whole-chain run (conversion bench, tt, dump node shared by both sides at V_cm) gave 25.9 dB against 32 dB. A current step into the history nodes measured G_H = 286 uS, where the rotating capacitors account for 56 uS. With the TA taken off the mixer node G_H fell to about 66 uS, so 218 uS came from the mixer node: its capacitance (about 100 fF through the coupling capacitor, against 60 fF planned) and the TA's output conductance at 900 MHz (about 300 uS, against 28 uS planned), both switched between the history node and V_cm at f_LO. Short-channel cascodes cannot give the planned output resistance at 900 MHz. The fix changes the architecture: each side's dump node is held at its own history voltage by a unity-gain OTA, so the mixer node swings between equal voltages and neither term loads the history node. G_H is now 59.6 uS (steps bench), C_H went from 9 pF to 4.2 pF for the 2 MHz pole, and the gain is 40.1 dB at tt (conversion bench).

## TA current at a third of its target
Mirroring the TA's PMOS from a plain diode at 20 uA gave 0.54 mA instead of 1.5 mA. The diode ran at V_SD = 0.84 V and the TA's input device at 0.21 V, and at l = 0.15 the output conductance makes that a factor of three. The bias block now has a replica of the TA's input device and cascode at 1/75 of its width, which gives 1.46 mA.

## Bias branches without headroom
With the PMOS reference at l = 1, its V_SG of 1.37 V left the NMOS mirror below it 0.43 V at 1.8 V and nothing at 1.62 V. Two stacked NMOS diodes for the cascode gate gave 1.73 V, which pushed the TA's NMOS cascode source above its output. The reference is now w = 8, l = 0.5 (V_SG 1.15 V) and the cascode gate a single w = 0.42, l = 1.2 diode (1.30 V).

## Input divider losing 15 percent
The bottom plates of the gate coupling capacitors sat on the shared input node, and with the mute switch and a 5 pF input capacitor only 86 percent of the pin voltage reached the TA. The bottom plates moved to the gates, where they divide against 10 pF, and the input capacitor went to 10 pF.

## DAC step too large once G_H fell
With G_H near f_s C_R, alpha rose from the planned 0.5 to about 0.95, and the 0.35 V DAC step gave an LSB of 1.55 mV at the output (steps bench), so half an LSB alone would take 0.78 mV of the 4 mV offset budget. The step is now 0.147 V, which gives 0.84 mV per code at the output (steps bench, tt, schematic) instead of the planned 0.65 mV, so half an LSB takes 0.42 mV of the budget.

## Comparator decision inverted with the cross pair's wells on their sources
With the n-wells of the StrongARM's cross-coupled PMOS pair on their own sources (drain_n and drain_p), the comparator bench's decision came out inverted. The cause was not traced further. The wells now go to vdd, and the rows comparator_plus and comparator_minus hold the sign.

## TA output ripple of 48 mV for 10 mV on vdd
With R_f = 1 Mohm and C_N = 10 pF, a 10 mV, 1 MHz ripple on vdd gave 48 mV at the TA output (transconductor bench). The PMOS cascode's gate is on vss, so the ripple lands across the input PMOS, whose output conductance turns it into about 20 uA of current ripple, and the R_f loop answers that at 1 MHz only through |1 + j w R_f C_N| = 63. With R_f = 170 kohm and C_N = 3 pF (0.5 us) the ripple is 4.3 mV.

## OTA bias current off after the reference changed
The OTA's local bias mirrored 10 uA from a w = 2, l = 1 device against the first w = 4, l = 1 reference. When the reference became w = 8, l = 0.5, the mirror device changed to w = 4, l = 0.5 to keep the ratio and the matched lengths.

## Conversion runs cut off in CI
In the first whole CI run the four conversion runs had not finished after the bench's 30-minute limit, with ten simulations sharing eight cores, so gain, rejection and power gave no value. A conversion run takes about 25 minutes alone. The conversion bench's limit is now 120 minutes and the supply and start-up benches' 90.

## Start-up of 1.3 to 1.45 us, V_cm the slowest node
The same CI run measured 1.30 us at tt, 1.45 us at ss_hot and 1.37 us at ff_hot from en until every self-biased node was within 5 mV, V_cm the last in each, and at ss_cold the TA output was still drifting 3.6 mV at 2 us. V_cm came from 40 uA into 7.5 kohm, and after power-down the history nodes start near 0 V. Every frame the reset of the rotating capacitors draws on V_cm until they have charged, and through 7.5 kohm that pulled V_cm down for over a microsecond. V_cm now comes from 400 uA into 750 ohm.

## Gain of 15.7 dB at ff_hot from the bench's bias clamp
The CI run of commit 8786f4f measured 15.7 dB of conversion gain at ff_hot, where the same cells give 40.1 dB. The cause was in the benches, not the cells: the diode that keeps the bias source's pin from rising above its rail had n = 0.05 and the default band gap, so its saturation current scales by exp(eg / (n V_T) (T / T_nom - 1)), about 1e64 at 85 C (9e50 A in a one-diode run), and it tied ibias to the rail at the hot corners. The model now has eg = 0 and xti = 0, so its leakage stays 1e-14 A; conversion then gives 40.1 dB at ff_hot and 37.2 dB at ss_hot (signoff sim, schematic, cells of commit 8786f4f), and 38.2 dB at ss_hot once the bias input below was mended (CI run of commit 0565952).

## Bias starved at ss_cold by the ibias switch
With the bench's clamp in place, conversion at ss_cold drew 2.3 mW and V_cm sat at 0.11 V instead of 0.3 V, and in a start-up run vbpt took 1.5 us to fall (schematic, cells of commit fd726d1; the conversion bench by signoff sim at ss_cold with 10 mV of supply ripple, and the start-up deck lengthened to 4 us and run by hand). Only 6.8 uA of the 20 uA reached the bias block. The input passed through an NMOS switch whose gate was at vdd and whose source sat at the diode's V_GS of about 0.8 V, which leaves no overdrive at ss_cold with the body effect, so the pin rose to the clamp. Before the clamp, the ideal bench source pushed the pin as high as it took, which hid the fault. The pin now goes straight to the diode, and in power-down an NMOS sinks the pin's current and holds the mirror gates low. The starved bias was also why the TA output still drifted at 2 us at ss_cold. In the CI run of commit 0565952 start-up takes 0.84 us at ss_cold and conversion gives 40.3 dB there.

## Offset before trim beyond the DAC's range
In the first circuit's CI run the supply bench's eight mismatch samples at code 111111 read output offsets of 5 to 39 mV where the code alone gives about 26 mV. Each dump OTA's offset reaches the history node G_HD/G_R times over, 2.3 at tt and 3.8 at ff_hot (`make history`), and the OTA had 3.55 mV of offset sigma (bench `ota`, 20 samples), about half from its 9 um2 input pair and half from its near-weak-inversion NMOS load. The pair is now 50 um2 per device at l = 0.5 and the load 64 um2 at l = 2, which gives 1.33 mV. The larger load gates put the mirror pole near 100 MHz and the phase margin fell to 55 deg at ff_hot (bench `stability`), so the Miller capacitor went from 1.15 to 1.5 pF and the nulling resistor from 1.9 to 3.2 kohm, which puts its zero near the crossover: 75 deg at ff_hot.

## History pole at 1.5 MHz
With C_H = 4.2 pF the history pole of the whole chain sat at 1.50 MHz at tt and 1.43 MHz at ff_hot (`make history`), against 2 MHz. Beside its drawn C_H the history node carries about 1.5 pF, mostly the TA's 2 pF coupling capacitor, whose TA side the R_f loop holds still at the IF while the mixer node follows H, and the rest the dump OTA's lag behind H. A single 2.7 pF plate gave 2.00 MHz at tt and 1.87 to 2.07 MHz over the corners on the schematic. Drawn as 2.45 pF, to leave room for 0.29 pF of wiring on H, the extracted chain put the pole at 2.28 MHz at tt and 2.13 to 2.32 MHz over the corners, because the rotating nodes' wiring (39 to 57 fF each) raised G_H from 60 to 67.5 uS. C_H is now 3.15 pF, six units and a fraction.

## Offset transfer of 14 mV for a 1 mV threshold shift
The first history runs at ss_cold, ss_hot and ff_hot moved the dump OTA's output by 12 to 14 mV where 1 mV was applied. The bench set the input device's delvto to 1 mV, but the kit's ss and ff corners set delvto on every device themselves (13 mV on that device at ff), so the alter replaced the corner's shift instead of adding to it. The bench now reads the device's delvto and adds 1 mV.

## TA cascode and vcasn source at the edge of saturation
The operating-point bench put the TA's PMOS cascode 17 mV above V_DSAT at ff_hot, and 4 mV below it at ff, 1.62 V, 85 C (`make crossed`). The cascode's gate is on vss and the TA output sits at the NMOS input's V_GS through R_f, so the margin is about the cascode's threshold less that V_GS. The NMOS input went from w = 150 to 300, which lowers its V_GS: 59 mV at ff_hot and 36 mV at the crossed corner. The vcasn source had 16 mV at ss_hot, and its diode went from w = 0.42 to 0.5: 89 mV.

## Bias replica's cascode in triode
The cascode of the TA's PMOS replica in the bias block is in triode at tt, ss_hot and ff_hot (-541 mV at ff_hot). With its gate on vss and its drain on vbpt, the margins of the TA's input and the replica's cascode add up to V_SG - 2 V_DSAT of the replica, which is negative at ff_hot whatever the cascode's gate voltage. Three attempts are recorded in `runs/saturation_margin.md`, and the row `saturation_margin` stays unmet with that figure.

## Core layout: metal1 area and MiM contact errors
The first drawn core had two kinds of DRC error. The unused lower gate pad of every switch was below the minimum metal1 area, and Magic flagged the MiM cap contact width wherever a via4 of the met5 strips lay across the edge of a unit's via3 array. Every gate pad is now enlarged, and the met5 tracks moved 0.4 um so that each via4 lands wholly inside the array.

## Core bench read 17.6 MHz for the history pole
Read every slot, the history node of the core alone did not settle as one exponential, because each switch and phase line leaves its own charge and the pattern repeats with the rotation. The measurement now averages one whole rotation (eight slots for H, two frames for B) before fitting, and reads B in the middle of a slot, away from the share.

## Coupling of 18 fF between the two buffer nodes
In the first extracted core the p and n source lines of the share switches ran side by side across the whole switch row, which coupled b_p and b_n by 18 fF. They now stop at their own switch slices.

## Supply samples starting 100 mV low
With only the history and buffer nodes set to V_cm at the start, the rotating capacitors and mixer nodes began at the floating operating point, and their first share pulled the output common mode about 100 mV low, settling with a time constant near 150 ns. The supply deck now sets every storage node of the core and the mixer nodes to their settled values for the deck's code. A sample's own mismatch offset still settles with a time constant near 110 ns, so the record stays at 2 us.

## Model's history pole 40% high
The first cut of the model took C_H and C_R from the core alone, which puts the history pole at 2.76 MHz, where the whole chain has it at 1.95 MHz (`make history`). Its gain at f_LO + 1 MHz read 38.91 dB against 38.22 dB from the transistors at tt (model bench, first cut). The TA's coupling capacitor, whose TA side the R_f loop holds at the IF, takes its charge through the mixer node from H and D, as the history record had found. The TA block run now moves H and D together at 4 MHz and reads 1.04 pF on H at tt, the model adds it to C_H, and the error fell to 0.20 dB.

## Logic bench: ties decided by the plant's settling
With the model as the logic bench's plant, 2 of 139 cases failed: offsets of +-15.591 mV lie 9 uV from the midpoint between two codes, and the search ended one code from the ideal best code with a perfect comparator. The plant settles each 16-cycle step to about 10 uV, not exactly, so such a decision can go either way. The bench now accepts either code where the offset lies within 20 uV of a midpoint and prints how many cases did (2).

## Block runs of the model: integrals and tolerances
In the TA block run, `meas integ` misread the beat's fit by up to 12% against a trapezoid sum of the same points, so the integrals come from integ() read at both ends of the window. The H-D current is about 1% of the switching spikes that carry it, and its mean over ten LO cycles scattered by 5% at reltol = 1e-3; the TA run uses 1e-4 (0.2%). The DAC run took 28 CPU-seconds with a 10 ps step limit, and KLU with a 1 ns limit gives the same step within 0.05% in 2 s.

## Flow: threads and per-corner slack
With NUM_CORES at 8 the flow took 334 CPU-seconds against 164 with 2 for the same wall time, because global placement spins on so few cells, so NUM_CORES is at most 2. This OpenROAD rejects `report_worst_slack -corner` (STA-0562), so the flow's final-report hook uses `worst_slack -corner` to add each corner's slack. The run script empties build/flow first, so that no report of an earlier run can be read.

## Linearity: IIP3 read before the TA's bias settled
The first TA transfer runs kept 6 periods after 4 ns of settling per amplitude. The TA's bias nodes move under a large tone for much longer, and g3 read -0.0417 A/V^3 at tt against -0.0504 after 1 us (3 us gives the same), so IIP3 was 0.9 dB optimistic. Every corner now settles for 1 us. P1dB taken by straight-line interpolation was 2% off on a synthetic curve that turns from expansion to compression; it now uses a parabola in A^2 through the crossing.

## Replica loop: narrow NMOS cascode fingers starved the input
The first replica loop copied the TA at 50 fingers, with the NMOS cascode at 50 fingers of 0.42 um. The narrow fingers' threshold is higher, so at ss_cold and 1.62 V the cascode's V_GS took 1.13 V of the 1.22 V on vcasn and left the TA's NMOS input 89 mV of V_DS, 27 mV above V_DSAT (scratch op run of the bench op's netlist). The NMOS cascode fingers are now 1 um in the TA and the replica, which gives the input 191 mV.

## Replica loop: PMOS cascode length traded against the PMOS input
The PMOS cascode's margin is about its threshold less the TA's output level, and its source takes what the PMOS input needs. At l = 0.15 the cascode had -16 mV at ff_hot and 1.62 V; at l = 0.3 the input had -62 mV at ss_cold and 1.62 V (bench op). l = 0.18 leaves 88 and 101 mV.

## Stability bench: a current source named as a resistor
The replica part's reference source was first written as `rp_ib`, which ngspice reads as a 20 micro-ohm resistor. The replica loop found an operating point with vbpt at 75 mV and a loop gain of -46 dB, which the phase-margin measurement refused. The source is now `irp_bias`.

## OTA at 60 uA: nulling resistor
With the second stage cut from 100 to 60 uA the output OTA kept 61.9 degrees at ff_hot (bench stability). The nulling resistor went from l = 5 to 7 um, 2.9 to 3.8 kohm at tt (69 degrees at ff_hot). At 5.2 kohm the zero sat low enough to raise the crossover at ss_cold to 90 MHz and the margin fell to 55 degrees.

## Core: phase lines coupled into side n
In the drawn core each n bus ran 1.35 um from the next stage's first phase line, and the phase lines ran on past the switches to the right edge. share0 coupled 1.55 fF into h_p and 6.10 fF into h_n, and at zero input the extracted core's b_p - b_n had a mean of -0.69 mV at tt, with 3.3 mV steps at the frame rate (core bench, zero-input run). Each bus pair now runs the whole width between vss shields on m3, and the phase lines end at the last switch. The mean is under 1 uV at tt, ss_cold and ff_hot (row zero_input_mean).

## Core: rotating strips over other rotating units
A met5 strip that passes over another unit's top plate couples 3 to 7 fF into it, so the rotating nodes carried 52 to 57 fF of wiring and the four slots differed by 4.5 fF (`signoff extract signoff/core.toml core`). The rotating units now sit in one row directly above the switches, which gives every node 41.5 to 41.8 fF. Collectors of C_H and C_B still cross each other's units, and the full-width shielded buses add to them, so h_p carries 298 fF of wiring where it had 213 fF.

## Core: DRC of the new ties
A via2 into the bottom-plate sheet must stay 0.1 um from capm, and the dummies' capm starts 0.8 um above the sheet's edge, so the vias sit at y = 0.2 to 0.56 um. li pads for the tie contacts beside a guard ring left 0.125 um notches (li.3); the shared li strip is widened instead.

## Calibration: a majority of three strobes did not help against a tone
Each SAR step was decided by the majority of three strobes to ride out an in-band tone that leaks through the mute. Inside the 17-cycle step the two early strobes (12 and 14 cycles after the code change) saw a 10 mV trial step settled only to about 1.6%, outvoted the settled third, and the search ended one code off at +-10.24 mV (logic bench). Strobes at 16, 18 and 20 cycles passed but took calibration to 160 cycles, 5.76 us from the model against 6 us. With a 0.5 MHz tone the three strobes, 71 ns apart, see almost the same tone and vote as one: at ss_hot over 20 samples the held offset was 4.59 mV for a 130 mV tone at the pins, where one strobe gave 3.58 mV (`make calibration_tone`, model). The majority was taken out again. The mute is an output of the IP so that the SoC switches its LNA off during calibration, and the mute's own attenuation was raised.

## Blocker desense set by the history nodes, not by the TA
The compression runs were meant to show a TA-limited desense beside an output-limited in-band compression. At tt the 0.4 mV tone lost 1 dB beside a blocker at f_LO + 20 MHz of about -24 dBm (48 mV at the pin), where the TA is still linear (its own P1dB is about 300 mV at the pin, `make linearity`). The blocker lands on C_H at 20 MHz, far above the history pole, so the mixer and history nodes swing by hundreds of mV about V_cm = 0.3 V. At -20 dBm x_p swung from -0.42 to +0.76 V and h_p from -0.27 to +0.50 V, the history nodes' excursions below vss pulled the core's common mode down, and the IF common mode fell from 0.316 to 0.118 V (`make compression`, diagnostic run with the inner nodes saved). The datasheet states the desense as history-node limited. A higher V_cm, more C_H or common-mode control of the core would raise it. None is in this design.

## In-band compression limited by the output
The chain compresses in band about 30 dB below the TA alone, because if_p and if_n sit at V_cm = 0.3 V and the OTA's NMOS driver cannot pull either side below vss, so each swings about 0.25 V down. The datasheet's earlier compression point came from the TA's transfer curve with everything after it taken as linear. Both figures are now stated, each for what it is.

## Desense grew with the path's lower power
With the earlier cells (TA at 1.46 mA, V_cm from 400 uA into 750 ohm, C_H 3.15 pF) the 0.4 mV tone still had its gain beside a -26 dBm blocker at tt. With the cells of the 5.8 mW path it lost 3.2 dB there (`make compression`). V_cm's source impedance is part of it: the same run with V_cm at 400 uA into 750 ohm lost 1.9 dB and kept the IF common mode at 0.18 V against 0.15 V (one run in a scratch copy of the cells, not kept). V_cm stays at 140 uA for the power budget, and the datasheet gives the desense of these cells.

## Planted fault no longer applied after the OTA change
The first CI run after the OTA's nulling resistor moved from l = 5 to 7 um ended SIGNOFF FAIL: the patch of the fault ota_miller_quarter carried the old resistor line as context, so it no longer applied and the fault check could not run. The patch was made again against the new cell. With it the output OTA keeps 16 to 22 degrees of phase margin (bench stability at tt and ff_hot), so ota_stability fails as intended.

## Quadrature: slot boundaries placed from the pins' timing
The first quadrature bench moved LO_I an eighth of a period earlier against the phases, so that the slot boundaries would sit in the middle of the quarter period where both mixer nodes are on their dump nodes, as counted at the pins. At the switch gates the boundaries sat late in that quarter: the phase drivers, which drive the core's switch rows, delay the phases about 80 ps more than the LO buffers delay the LO. The new phase rose 34 ps after I's LO at tt, 113 ps after it at ss_cold and 4 ps after it at ff_hot, while Q's LO fell 154 to 184 ps before the old phase (a first version of the bench quadrature with LO_I at T/8, one run each at tt, ss_cold and ff_hot on the cells of commit d9ab811; the version was not committed). The I/Q balance did not show it (0.04 dB and 0.23 degrees, 50 dB of image rejection at all three corners), because the charge that I integrates during the gap still reaches its history node. The bench now measures both margins at the gates. The offset that balances the worst corners lies 6 ps from the single path's own timing, so LO_I and the phases keep that timing at the pins and only LO_Q is added.

## Quadrature: each path's TA current followed its own replica
The first model of the quadrature receiver gave each path its own bias block, as planned for start-up. Over 20 mismatch samples at tt the image rejection was 15.7 dB at worst and 29.6 dB at the median, against the 30 dB row, and the gain ratio of Q over I spread from -2.9 to +1.6 dB while the phase error stayed within +-0.45 degrees (`make image_rejection` at commit f10c67e, model). Each TA's current is 50 times that of a replica of one finger of each device, so the replica's mismatch moves a whole path's g_m: in the worst sample I's TA block run gave 20.5 mS and Q's 14.5 mS. The two paths' TA gate lines are now joined in seltap_iq, so both replica loops set one vbpt and the TAs differ only by their own arrays. The pull-down and the load of the line both double, so start-up and the loop's phase margin stay those of one path (rows startup_iq and replica_stability of signoff/seltap_iq.toml). The model holds the Q path's TA at the I run's gate voltage.

## Quadrature bench past its time-out on two cores
The first CI run of the quadrature receiver under `taskset -c 0,1` (commit 033d707) ended SIGNOFF FAIL for signoff/seltap_iq.toml: the two-path run at tt had not finished after its 60 minutes of wall time. The configuration listed the model's calibration bench first, so the two-path run started only 33 minutes into CI, and it then shared the two cores with the path's supply samples and the two-path start-up, reaching 36 CPU-minutes, where it takes about 35 to 41 alone on this machine. The errors read in the end of its log were the rows of that bench, which had no value, and core ended SIGNOFF PASS. The quadrature bench now comes first in the configuration and may take 150 minutes, and the two-path start-up 60. The lone path beside the receiver, which the coupling row needed, added about 80% to the two-path run, so the coupling moved to `make coupling`, and the next two-core run (commit 5cfd124) took 81.5 minutes.
