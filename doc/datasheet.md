# Seltap datasheet

Seltap is a self-calibrating charge-domain receive mixer for the sub-GHz radio of a connectivity SoC, built in SKY130 with nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po. It converts a differential RF input near 900 MHz to a low IF with at least 32 dB of conversion gain at every corner. Each side is a multi-tap direct sampling mixer ("Charge-Domain Signal Processing of Direct RF Sampling Mixer with Discrete-Time Filters in Bluetooth and GSM Receivers", Section 2): a cascoded-inverter transconductor (TA) whose current the LO steers onto a history capacitor, rotating capacitors that sample it every eight LO cycles and share into a buffer capacitor four at a time, and a unity-gain OTA that drives the IF output. At enable a state machine mutes the RF input and trims the output offset with a 6-bit charge-injection DAC and a StrongARM comparator ("The First Fully Integrated Quad-Band GSM/GPRS Receiver in a 90-nm Digital CMOS Process", Section III), then holds the code.

## Block diagram

```
        mute (series + shunt)                                          ph_sa, ph_sb, ph_share, ph_reset, ph_pre
 rf_p -- C_in --+-- C_N -- TA+ -- C_c -- X+ --[LO ]-- H+ : C_H, bank A, bank B --share-- B+ : C_B -- OTA -- if_p
                +-- C_G --/                 --[LOB]-- D+ <-- dump OTA (unity gain from H+)      ^ precharge
 rf_n ... side n the same                                                               DAC (code, complement, half)
 ibias -- bias: TA replica loop, cascode gate, OTA reference, V_cm, DAC step
 if_p, if_n -- StrongARM -- seltap_ctrl (clk_ctl) -- mute (also to the LNA), restart, code[5:0], half, strobe, cal_done, trim[5:0]
```

The mixer node X of each side is switched by LO onto the history node H and by LOB onto a dump node D, which a second unity-gain OTA holds at the voltage of H. X then swings between equal voltages, so neither its capacitance nor the TA's output conductance loads H, and the gain follows g_m / (pi f_s C_R) with f_s = f_LO/8 = 112.5 MHz and C_R = 0.5 pF. The history pole (C_H = 2.9 pF with C_R, the TA's coupling capacitor seen through X, and the dump OTA's lag) and the buffer pole (C_B = 2.5 pF with four C_R at f_s/4) both sit near 2 MHz.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply and ground |
| rf_p, rf_n | input | 0.9 V bias from the source, AC-coupled on chip | differential RF from a 100 ohm differential source |
| lo_p, lo_n | input | rail to rail, 40 ps edges | 900 MHz LO and its complement, 50 ps apart at half vdd |
| ph_sa[3:0], ph_sb[3:0] | input | rail to rail | sampling slots of banks A and B, one T_s = 8.89 ns each |
| ph_share[1:0], ph_reset[1:0], ph_pre[1:0] | input | rail to rail | share, reset and precharge of each bank in slots 1 to 3 of its idle frame |
| clk_ctl | input | rail to rail | LO/32 (28.125 MHz), clocks seltap_ctrl |
| ibias | input | 20 uA sunk into the pin | reference current |
| en | input | CMOS | low powers the IP down and resets seltap_ctrl, which has no other reset, so en must be low while vdd comes up. Each rising edge after that starts a calibration |
| if_p, if_n | output | V_cm = 0.3 V, each into 2 pF | IF output |
| mute | output | CMOS | high while en is low and from the rise of en until the trim code is held; the SoC switches its LNA off with it |
| cal_done | output | CMOS | high once the trim code is held |
| trim[5:0] | output | CMOS | trim code found by the calibration |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -40 C | 27 C | 85 C |
| LO frequency | | 900 MHz | |
| Bias current into ibias | | 20 uA | |
| Load on each IF output | | 2 pF | |
| Source | | 100 ohm differential | |

The four locked corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at the slow corners and low at the fast one.

## Calibration

en must be low while vdd comes up, and rise once vdd and clk_ctl are running.

When en rises, seltap_ctrl synchronises it, pulses restart across the TA's feedback resistors, mutes the RF input and sets the code to 100000 with the half unit on. The DAC precharges the idle rotating capacitors of side p with the code and those of side n with its complement and the half unit, so one code up raises if_p - if_n by one LSB (about 0.8 mV) and the half unit lowers it by half an LSB. After the chain has settled, six successive-approximation steps follow, MSB first. Each lets both poles settle for 16 cycles of clk_ctl and then strobes the comparator, and a decision of 1 (output above zero) clears the bit under trial. With the half unit on during the search, the final code leaves the output within half an LSB of zero. The mixer is then unmuted, the half unit turns off, and the code is held on trim until en falls.

seltap_ctrl drives mute from a flop, so it has no glitches, and the SoC must switch its LNA off while mute is high. The mixer's own mute (a series switch and a shunt at the TA's input) attenuates an in-band tone by 79 dB at ss_hot, which keeps the held offset within 4 mV for tones up to the level given under Results even with the LNA on. Deciding each step by a majority of three strobes was tried and dropped, because strobes a few clk_ctl cycles apart see the same phase of an IF tone.

| Step | Cycles of clk_ctl | Time |
|---|---|---|
| Synchroniser | 2 | 71 ns |
| Restart (16 cycles), mute, code 100000 with the half unit, settle (16) | 32 | 1.14 us |
| Six steps, each 16 cycles of settling and a strobe | 6 x 17 | 3.63 us |
| en to cal_done | 136 | 4.84 us |

![Calibration of the model at tt with 10 mV of added offset; the codes under trial are marked at each strobe](calibration.png)

## Results

The transistor figures come from the CI run of commit 5cfd124 (`.ci/run` in a fresh clone under `taskset -c 0,1`, on two of this machine's eight cores), whose figures of the path equal those of the earlier runs of commits d73f50d and 4bc638c, and the model figures from the model's own benches in the same run. Rows whose bench is a make target come from the recorded runs in runs/, each of which names its commit. The whole-chain benches simulate the core extracted from its layout, the block benches the schematic. The model takes every parameter from block runs at the same corner and mismatch seed (model/blocks), and the state machine's RTL calibrates it in Icarus.

| Figure | tt | Worst corner | Specification | Bench | From |
|---|---|---|---|---|---|
| Conversion gain at f_LO + 0.5 MHz | 38.25 dB | 36.42 dB (ss_hot) | at least 32 dB | conversion | extracted core |
| Rejection of f_LO + 20 MHz | 38.89 dB | 38.64 dB (ss_cold) | at least 30 dB | conversion | extracted core |
| Power of one path | 5.51 mW | | at most 12 mW at tt; 5.8 mW so that two paths fit it (design review) | conversion | extracted core |
| Supply rejection, 10 mV at 1 MHz, worst of 8 mismatch samples | 39.0 dB | | at least 34 dB | supply | extracted core |
| Output offset after calibration, worst of 20 samples | 1.61 mV | | at most 4 mV | calibration | model |
| Output offset before trim, 20 samples | -9.38 to +10.49 mV | | reported | calibration | model |
| Calibration time from en, with +10 and -10 mV added | 4.91 us | 4.91 us (every corner) | at most 6 us | calibration | model |
| Gain, model against transistors, f_LO + 1 MHz | 0.25 dB | 0.32 dB (ss_hot) | at most 1 dB | model | model and extracted core |
| Start-up, en to every self-biased node within 5 mV | 0.56 us | 0.77 us (ss_cold) | at most 1 us | startup | extracted core |
| OTA phase margin | 75 deg | 69 deg (ff_hot) | at least 60 deg | stability | schematic |
| Dump OTA phase margin | 88 deg | 78 deg (ff_hot) | at least 60 deg (design review) | stability | schematic |
| TA bias loop phase margin | 92 deg | 84 deg (ss_cold) | at least 60 deg | stability | schematic |
| Bias replica loop phase margin | 97 deg | 96.5 deg (ff_hot) | at least 60 deg (design review) | stability | schematic |
| TA current of one side, 1.62 to 1.98 V | 1034 uA | 1020 to 1051 uA | 880 to 1190 uA (design review) | op | schematic |
| Mute attenuation of an in-band tone | 89 dB | 79 dB (ss_hot) | at least 60 dB (design review) | transconductor | schematic |
| Noise figure, estimate from .noise | 5.4 dB | 6.2 dB (ff_hot) | at most 10 dB (stretch) | noise | schematic |
| History pole of the whole chain | 1.98 MHz | 1.93 to 2.00 MHz | | history (`make history`) | extracted core |
| History pole of the core alone | 2.82 MHz | 2.81 to 2.83 MHz | 2.71 to 3.13 MHz | core (signoff/core.toml) | extracted core |
| Differential mean of b at zero input, core alone | -0.7 uV | -1.0 uV (ff_hot) | at most 0.1 mV (design review) | core (signoff/core.toml) | extracted core |
| Buffer pole of the core alone | 2.62 MHz | 2.62 MHz (every corner) | | core (signoff/core.toml) | extracted core |
| Gain 3 dB below its low-IF value | 1.5 MHz | 1.5 MHz (ss_hot) | | curves (`make model_curves`) | model |
| In-band input 1 dB compression of the chain, set by the output | -37.9 dBm | -37.4 dBm (ss_hot) | | compression (`make compression`) | extracted core |
| Blocker at f_LO + 20 MHz that takes 1 dB from a 0.4 mV tone, set by the history nodes | -28.6 dBm | -27.7 dBm (ss_hot) | | compression (`make compression`) | extracted core |
| Input 1 dB compression of the TA alone, estimate | -8.6 dBm | -14.3 dBm (ss_cold) | | ta_transfer (`make linearity`) | schematic TA |
| Input IIP3 of the TA alone, estimate | -0.5 dBm | -4.5 dBm (ss_cold) | | ta_transfer (`make linearity`) | schematic TA |
| Largest in-band tone at the pins during calibration with the offset row met, LNA left on | | 250 mV, -10.2 dBm (ss_hot) | | calibration_tone (`make calibration_tone`) | model |
| State machine bench failures, with the model as plant, one path and two | 0 | | 0 | logic | RTL and model |
| Unknown outputs after reset | 0 | | 0 | logic | RTL |
| Routing and rule violations of seltap_ctrl | 0 | | 0 | flow | OpenROAD, sky130_fd_sc_hd |
| Worst setup and hold slack, slow and fast with 5% derate, two-path state machine | 25.60 ns setup, 0.102 ns hold | | at least 0 | flow | OpenROAD, sky130_fd_sc_hd |
| Smallest V_DS - V_DSAT of the devices that must stay saturated, 1.62 to 1.98 V | 112 mV | 79 mV (ss_cold, 1.62 V) | at least 50 mV (design review) | op | schematic |

Every power level is the available power of the 100 ohm differential source. The whole chain compresses in band at -37.9 dBm at tt (10.5 mV differential at the pin), and this limit is set by the output, because if_p and if_n sit at V_cm = 0.3 V and the output OTA cannot pull either side below vss, so each swings about 0.25 V down. A blocker at f_LO + 20 MHz takes 1 dB from a small wanted tone at -28.6 dBm at tt and -27.7 dBm at ss_hot, and the loss grows quickly above that (3.2 dB at -26 dBm at tt). That desense is set by the history nodes, which the blocker drives towards and below vss before the sampling filters reject it, and not by the TA, whose own compression point is about 20 dB higher. Both are transistor figures of the whole chain with the extracted core (`runs/compression.md`). The TA-alone figures come from its transfer curve with everything after it taken as linear (`runs/linearity.md`) and bound the TA's own contribution only.

The path takes 5.51 mW at tt (conversion bench), so that two paths of a quadrature receiver fit the specification's 12 mW. The two TA sides take 3.72 mW (1.034 mA each, bench op), the four OTAs 1.01 mW (140 uA each, bench stability), and the bias block, V_cm (140 uA), the LO buffers, the phase drivers and the DAC the remaining 0.78 mW.

The TA's bias comes from a replica loop in the bias block. The replica is one finger of each of the TA's four devices, with its NMOS gate on its own output as the TA's sits on its output through R_f, so every node of the replica sits at the TA's level. A copy of the replica's NMOS pair returns its current through a PMOS mirror onto vbpt against 20 uA from ibias, and the loop moves vbpt until the replica carries those 20 uA. The TA, built of 50 such fingers, then carries 1.03 mA a side, within 1020 to 1051 uA over the four corners and 1.62 to 1.98 V (`runs/saturation_margin.md`, bench op, schematic). Every device that must stay saturated keeps at least 79 mV above V_DSAT there.

The whole transistor chain with the state machine in d_cosim (`make cosim`, `runs/cosim_tt.md`, schematic core) calibrated at tt to code 31, left -0.44 mV of output offset, settled within half an LSB 4.86 us after en and then converted at 38.18 dB. The model gives 4.91 us at tt for its own time.

## Quadrature receiver

seltap_iq (cells/seltap_iq.spice) receives I and Q. It holds two complete paths, each the single path above with its own bias block, on one pair of RF pins, with LO_Q a quarter LO period (278 ps) behind LO_I, as a divide-by-two gives it. The paths share the RF pins, the reference current, the rotation phases, en, clk_ctl and one state machine (seltap_ctrl with PATHS = 2), and their TA gate lines (vbpt) are joined. Both reference receivers build their quadrature paths this way ("Charge-Domain Signal Processing of Direct RF Sampling Mixer with Discrete-Time Filters in Bluetooth and GSM Receivers", Section 3). A single TA pair switched by a 25% LO into both mixers would move its mixer node between two history nodes at different voltages, which undoes both the I/Q separation and the buffered dump.

```
 rf_p, rf_n --+-- path I (TA pair, mixer on lo_i, core, DAC, OTAs, comparator) -- if_i_p, if_i_n
              +-- path Q (the same, mixer on lo_q)                             -- if_q_p, if_q_n
 ibias (40 uA) -- both bias blocks' reference diodes; both TA gate lines joined (vbpt)
 ph_*, en, mute, restart, half, strobe -- both paths
 dec_i, dec_q -- seltap_ctrl #(PATHS = 2) -- code[5:0] to I, code[11:6] to Q, cal_done, trim[11:0]
```

### Ports

Ports that differ from the single path's:

| Port | Direction | Level | Description |
|---|---|---|---|
| lo_i_p, lo_i_n | input | as lo_p, lo_n | LO of path I, timed against the phases as for the single path |
| lo_q_p, lo_q_n | input | as lo_p, lo_n | LO of path Q, 278 ps behind lo_i_p, lo_i_n |
| ibias | input | 40 uA sunk into the pin | reference current of both bias blocks, 20 uA each |
| if_i_p, if_i_n, if_q_p, if_q_n | output | V_cm = 0.3 V, each into 2 pF | IF outputs of paths I and Q |
| trim[5:0], trim[11:6] | output | CMOS | trim codes of I and Q |

The phases, clk_ctl, en, mute and cal_done are single ports shared by both paths, and the shared en must be low while vdd comes up, as for the single path. mute is brought out for the LNA as for the single path.

### LO and phase timing

One set of phases serves both paths. Every slot boundary must then fall in the quarter period where both mixer nodes sit on their dump nodes, after Q's LO falls and before I's LO rises. With the phases timed against lo_i exactly as for the single path, and lo_q a quarter period later, the phase drivers delay the phases about 80 ps more than the LO buffers delay the LO, which puts every boundary inside that quarter at the switch gates. The margins at the gates, between the 50% crossings, are:

| Corner | LO_Q falls before the old phase falls | New phase rises before LO_I rises | Run |
|---|---|---|---|
| tt | 30.3 ps | 106.3 ps | quadrature (CI run of 5cfd124) |
| ss_cold | 41.9 ps | 17.6 ps | make phases |
| ff_hot | 22.4 ps | 139.1 ps | make phases |

A second set of 14 phase ports for Q, a quarter period behind the first, was simulated too (`make phases`, `runs/phases.md`). It keeps the single path's own margins on both paths but costs 14 ports and a second phase generator in the SoC. The nominal image rejection was 53.6 and 54.4 dB with it at ss_cold and ff_hot, against 67.8 and 48.2 dB with one set, all above the 40 dB that the nominal circuit must keep, so the single set was chosen.

### Calibration

The state machine runs one search for both paths in the same 136 cycles of clk_ctl (4.84 us). At each strobe it takes one decision from each path's comparator, so each path converges on its own code, and the half unit is shared. trim[5:0] holds I's code and trim[11:6] Q's.

### Results of the quadrature receiver

The transistor figures at tt come from the CI run of commit 5cfd124 (`.ci/run` in a fresh clone under `taskset -c 0,1`, signoff/seltap_iq.toml), with the core extracted and every other block on the schematic. Both paths run once. The coupling and the loss at the pins against a lone path on its own sources come from `make coupling` (`runs/coupling.md`), because the lone path adds about 80% to the two-path run. The corners of the transistor figures come from `make phases` (`runs/phases.md`), made before the two paths' TA gate lines were joined, which leaves the nominal circuit as it was because both lines sit at the same voltage. The mismatch figures come from the model, whose two paths take their parameters from block runs at different seeds in every sample, with the Q path's TA on the I run's gate voltage, because the gate lines are joined.

| Figure | tt | Worst corner or sample | Limit | Bench | From |
|---|---|---|---|---|---|
| Gain of the Q path at f_LO + 0.5 MHz, at the pins | 38.21 dB | 37.12 dB (ff_hot, make phases) | at least 32 dB | quadrature | extracted core |
| Gain of the I path, Q running | 38.27 dB | | | quadrature | extracted core |
| Gain of I with Q running, over a lone path, `make coupling` at d42421f | -0.019 dB | | within 0.1 dB | coupling (`make coupling`) | extracted core |
| Gain of Q over I | -0.058 dB | -0.065 dB (ff_hot, make phases) | within 0.2 dB | quadrature | extracted core |
| Phase of Q against I, less 90 degrees | +0.24 deg | +0.12 deg (ff_hot, make phases) | within 1 deg | quadrature | extracted core |
| Image rejection at f_LO -+ 0.5 MHz, nominal circuit | 48.1 dB | 48.2 dB (ff_hot, make phases) | at least 40 dB | quadrature | extracted core |
| Image rejection at f_LO -+ 0.5 MHz, worst of 20 mismatch samples | | 45.8 dB (sample 14) | at least 30 dB | calibration | model |
| Gain of Q over I, 20 samples | | -0.080 to +0.080 dB | | calibration | model |
| Phase error, 20 samples | | -0.26 to +0.44 deg | | calibration | model |
| Power of both paths | 11.02 mW | 12.34 mW (ff_hot, 1.98 V, make phases) | at most 12 mW at tt | quadrature | extracted core |
| Power of one path | 5.51 mW | | at most 5.8 mW (design review) | conversion (signoff/seltap.toml) | extracted core |
| Loss at the pins from the second TA pair, against a lone path, `make coupling` at d42421f | 1.12 dB | 1.18 dB (ss_cold, make phases) | | coupling (`make coupling`) | extracted core |
| Gain from the source's open-circuit voltage, I and Q | 36.41 and 36.35 dB | 35.35 dB (Q, ff_hot, make phases) | | quadrature | extracted core |
| Offset after calibration, worst of 20 samples, I and Q | | 1.61 and 0.96 mV | at most 4 mV | calibration | model |
| Offset before trim, 20 samples, I and Q | | -9.38 to +10.49 and -9.41 to +9.08 mV | | calibration | model |
| Calibration time of both paths, 10 mV added each way | 4.91 us | 4.91 us (every corner) | at most 6 us | calibration | model |
| Start-up of both paths on one ibias pin | | 0.77 us (ss_cold) | at most 1 us | startup_iq | extracted core |
| Phase margin of the joined replica loops | 97.3 deg | 96.5 deg (ff_hot) | at least 60 deg | stability_iq | schematic |
| Slot boundary margins at the gates, Q side and I side | 30.3 and 106.3 ps | 22.4 ps (Q side, ff_hot), 17.6 ps (I side, ss_cold) | at least 0 at tt | quadrature | extracted core |

The second TA pair on the same pins loads the 100 ohm source, so the pins carry about 1.1 dB less of the source's voltage than with one path. The rows are referred to the pins, as the specification's are, and the gain from the source is given beside them. The image rejection of the model falls with IF, to 35.8 dB at 5 MHz at tt and 34.6 dB at ss_hot in the worst sample (`make image_rejection`, `runs/image_rejection.md`).

![Image rejection of the model against IF over 20 mismatch samples at tt and ss_hot](image_rejection.png)

## Curves

![Conversion gain against IF from the model at tt and ss_hot](gain_if.png)

![Rejection of a blocker against its offset from f_LO, from the model](rejection.png)

The model's gain against IF was checked against the transistor chain at f_LO + 8 MHz, above both poles: the model reads 0.83 dB high at tt and 1.02 dB high at ss_hot (`runs/model_curves.md`), a model pole about 5% above the chain's. At 0.5 MHz it reads 0.40 and 0.45 dB high.

## Layout

The sampling core is drawn by a Magic script (layout/core.tcl) from the kit's generators. The sixteen rotating capacitors of both sides sit in one row directly above their switches, with each bank symmetric about the centre, so every rotating node carries the same short strip (41.5 to 41.8 fF of wiring). C_H and C_B of each side fill two rows above, split about the centre so that a linear gradient moves both sides alike, inside a ring of dummy units, and all are built from the same 0.5 pF unit. Each bus pair (h, b, d) runs between vss shields on metal3, the phase lines end at the last switch, and the p and n ports leave at mirrored edges. The core measures 315.4 by 148.0 um (46,673 um2). It is clean in the kit's KLayout rules and in Magic's and matches its schematic (signoff/core.toml).

![Layout of the sampling core](core_layout.png)
