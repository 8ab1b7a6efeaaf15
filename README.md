# Seltap

Seltap is a self-calibrating charge-domain receive mixer for the sub-GHz radio of a connectivity SoC, in SKY130. Each side has a cascoded-inverter transconductor (TA) whose RF current is steered by a 900 MHz LO onto a history capacitor. Rotating capacitors sample the history node every eight LO cycles and share into a buffer capacitor four at a time, which gives the temporal moving average and the history and buffer IIR poles of a multi-tap direct sampling mixer ("Charge-Domain Signal Processing of Direct RF Sampling Mixer with Discrete-Time Filters in Bluetooth and GSM Receivers", Section 2). A unity-gain OTA per side drives the IF output. At enable a state machine mutes the RF, runs a 6-bit successive-approximation search with a StrongARM comparator on the output and a charge-injection DAC that precharges the idle rotating capacitors ("The First Fully Integrated Quad-Band GSM/GPRS Receiver in a 90-nm Digital CMOS Process", Section III), then holds the trim code.

The quadrature receiver seltap_iq puts two such paths, I and Q, on one pair of RF pins, with Q's LO a quarter period behind I's. The paths share the reference current, the rotation phases, en and one state machine, which trims both in one search, and their TA gate lines are joined so that both TAs carry the same current.

The mixer node of each side is switched between its history node and a dump node that a second unity-gain OTA holds at the history voltage. The mixer node then swings between equal voltages, so neither its capacitance nor the TA's output conductance loads the history node, and the gain follows g_m / (pi f_s C_R) with f_s = f_LO/8 and C_R = 0.5 pF.

```
          mute                                         ph_sa, ph_sb, ph_share, ph_reset, ph_pre
 rf_p --C_in--sw--+--C_N-- TA+ --C_c-- X+ --[LO ]-- H+ : C_H, 2 banks of 4 C_R --share-- B+ : C_B -- OTA -- if_p
                  +--C_G--/               --[LOB]-- D+ <-- OTA (unity gain from H+)       ^ precharge
 rf_n ... (side n the same)                                                       DAC (code, complement, half)
 ibias -- bias: TA replica loop, cascode gate, OTA reference, V_cm, DAC step
 if_p, if_n -- StrongARM -- seltap_ctrl (clk_ctl) -- mute (also to the LNA), restart, code[5:0], half, strobe, cal_done, trim

 seltap_iq: rf_p, rf_n --+-- path I (LO_I) -- if_i_p, if_i_n, dec_i --+-- seltap_ctrl #(PATHS = 2): trim[5:0] I, trim[11:6] Q
                         +-- path Q (LO_Q, 278 ps later) -- if_q ---+
            ibias (40 uA) and vbpt shared by both bias blocks; phases, en, mute, restart, half, strobe shared
```

## Results

Every figure below comes from the CI run of commit 5cfd124 (`.ci/run` in a fresh clone under `taskset -c 0,1`, on two of this machine's eight cores), which ended `SIGNOFF PASS` for the drawn core, the path and the quadrature receiver, with every row met and `signoff/pending` empty. Its figures of the path equal those of the earlier CI runs of commits d73f50d and 4bc638c. The whole-chain benches (conversion, supply, start-up) simulate the core extracted from its layout with its wiring capacitance and every other block on the schematic; the block benches run on the schematic. The model takes every parameter from block runs at the same corner and mismatch seed, with the core extracted (model/blocks), and the state machine's RTL calibrates it in Icarus. `signoff sim signoff/seltap.toml BENCH --corner CORNER` runs one bench. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at the slow corners and low at the fast one. The datasheet is `doc/datasheet.md`.

| Figure | tt | Worst corner | Specification | Bench | From |
|---|---|---|---|---|---|
| Conversion gain at f_LO + 0.5 MHz | 38.2 dB | 36.4 dB (ss_hot) | at least 32 dB | conversion | extracted core |
| Rejection of f_LO + 20 MHz | 38.9 dB | 38.6 dB (ss_cold) | at least 30 dB | conversion | extracted core |
| Power of one path | 5.51 mW | | at most 12 mW at tt; at most 5.8 mW for two paths (design review) | conversion | extracted core |
| Supply rejection, 10 mV at 1 MHz, worst of 8 mismatch samples | 39.0 dB | | at least 34 dB | supply | extracted core |
| Output offset after calibration, worst of 20 mismatch samples | 1.61 mV | | at most 4 mV | calibration | model |
| Output offset before trim, 20 mismatch samples | -9.38 to +10.49 mV | | reported | calibration | model |
| Calibration time from en, with +10 and -10 mV of offset added | 4.91 us | 4.91 us (every corner) | at most 6 us | calibration | model |
| Gain, model against transistors, at f_LO + 1 MHz | 0.25 dB | 0.32 dB (ss_hot) | at most 1 dB | model | model and extracted core |
| Start-up, en to every self-biased node within 5 mV | 0.56 us | 0.77 us (ss_cold) | at most 1 us | startup | extracted core |
| OTA phase margin | 75 deg | 69 deg (ff_hot) | at least 60 deg | stability | schematic |
| Dump OTA phase margin | 88 deg | 78 deg (ff_hot) | at least 60 deg (design review) | stability | schematic |
| TA bias loop phase margin | 92 deg | 84 deg (ss_cold) | at least 60 deg | stability | schematic |
| Bias replica loop phase margin | 97 deg | 96.5 deg (ff_hot) | at least 60 deg (design review) | stability | schematic |
| TA current of one side, 1.62 to 1.98 V | 1034 uA | 1020 to 1051 uA | 880 to 1190 uA (design review) | op | schematic |
| Smallest V_DS - V_DSAT of the devices that must stay saturated, 1.62 to 1.98 V | 112 mV | 79 mV (ss_cold, 1.62 V) | at least 50 mV (design review) | op | schematic |
| Noise figure, estimate from .noise | 5.4 dB | 6.2 dB (ff_hot) | at most 10 dB (stretch) | noise | schematic |
| OTA offset sigma, 20 samples | 1.10 mV | | at most 1.40 mV (design review) | ota | schematic |
| Comparator offset sigma, 20 samples | 0.895 mV | | at most 1.0 mV (design review) | comparator | schematic |
| DAC precharge for one code up | 0.80 mV | 0.68 mV (ff_hot) | at least 0.2 mV (design review) | dac | schematic |
| Mute attenuation of an in-band tone | 89 dB | 79 dB (ss_hot) | at least 60 dB (design review) | transconductor | schematic |
| TA output ripple for 10 mV at 1 MHz on vdd | 5.6 mV | 7.6 mV (ss_hot) | at most 20 mV (design review) | transconductor | schematic |
| History pole of the core alone | 2.82 MHz | 2.81 to 2.83 MHz | 2.71 to 3.13 MHz | core (core.toml) | extracted core |
| Mean of b_p - b_n of the core alone at zero input | -0.7 uV | -1.0 uV (ff_hot) | within 0.1 mV (design review) | core (core.toml) | extracted core |
| State machine bench failures, with the model as plant, one path and two | 0 | | 0 | logic | RTL and model |
| Unknown outputs after reset | 0 | | 0 | logic | RTL |
| Routing and rule violations of seltap_ctrl | 0 | | 0 | flow | OpenROAD, sky130_fd_sc_hd |
| Worst setup and hold slack, slow and fast corners, 5% derate, two-path state machine | 25.60 ns, 0.102 ns | | at least 0 | flow | OpenROAD, sky130_fd_sc_hd |

The quadrature receiver is judged by signoff/seltap_iq.toml: both paths on transistors at tt with the core extracted, and the model of both paths over 20 mismatch samples, the Q path's blocks at other seeds. Its figures below come from the same CI run of 5cfd124. The datasheet has the full table and the sources.

| Figure | tt | Worst corner or sample | Limit | Bench | From |
|---|---|---|---|---|---|
| Gain of the Q path at f_LO + 0.5 MHz | 38.21 dB | | at least 32 dB | quadrature | extracted core |
| Gain of Q over I, and phase error | -0.058 dB, +0.24 deg | | within 0.2 dB and 1 deg | quadrature | extracted core |
| Image rejection, nominal circuit | 48.1 dB | 48.2 dB (ff_hot, `make phases`) | at least 40 dB | quadrature | extracted core |
| Image rejection, worst of 20 mismatch samples | | 45.8 dB | at least 30 dB (design review) | calibration | model |
| Gain of I with Q running, over a lone path (`make coupling`, `runs/coupling.md`) | -0.019 dB | | within 0.1 dB | coupling | extracted core |
| Power of both paths | 11.02 mW | | at most 12 mW | quadrature | extracted core |
| Offset after calibration, worst of 20 samples, I and Q | | 1.61 and 0.96 mV | at most 4 mV | calibration | model |
| Calibration time of both paths | 4.91 us | 4.91 us (every corner) | at most 6 us | calibration | model |
| Start-up of both paths on one ibias pin | | 0.77 us (ss_cold) | at most 1 us | startup_iq | extracted core |
| Phase margin of the joined replica loops | 97.3 deg | 96.5 deg (ff_hot) | at least 60 deg | stability_iq | schematic |

One path takes 5.51 mW at tt, so that the two paths of the quadrature receiver fit the specification's 12 mW. The TA's bias comes from a replica loop: one finger of each of the TA's four devices sits at the TA's own node voltages, and a mirror returns its current onto the TA's PMOS gate line against 20 uA from ibias, so the TA carries 50 times that, 1.02 to 1.05 mA over every corner and supply (`runs/saturation_margin.md`). The core's layout is clean in the kit's KLayout deck and in Magic's rules and matches its schematic (`signoff/core.toml`). Its bus pairs run between vss shields, so its mean differential output at zero input is under 1 uV. All six planted faults are caught: the OTA's Miller capacitor at a quarter fails `ota_stability`, one slip in the common-centroid map fails LVS, the buffer pair's shields left out of the layout fail the core's `zero_input_mean`, the DAC step resistor at a tenth of its length fails `offset` in the model, the per-step settle count cut to 2 leaves the model's search codes away from the best code, so `calibration_time` gets no figure, and the two-path state machine deciding Q's code from I's comparator fails `logic_bench`.

Runs outside CI, each recorded with its commit and made on the final cells:

| Record | Command | Result |
|---|---|---|
| `runs/compression.md` | `make compression` | in-band 1 dB compression of the whole chain -37.9 dBm at tt and -37.4 dBm at ss_hot, set by the output; a blocker at f_LO + 20 MHz takes 1 dB from a 0.4 mV tone at -28.6 dBm (tt) and -27.7 dBm (ss_hot), set by the history nodes (extracted core) |
| `runs/calibration_tone.md` | `make calibration_tone` | with an in-band tone at the pins during calibration and the LNA left on, the offset row holds up to 250 mV (-10.2 dBm) at ss_hot over 20 samples (model, 79 dB of mute) |
| `runs/linearity.md` | `make linearity` | TA alone: P1dB -8.6 dBm and IIP3 -0.5 dBm at tt, -14.3 and -4.5 dBm at ss_cold (schematic TA) |
| `runs/history.md` | `make history` | history pole of the whole chain 1.98 MHz at tt, 1.93 to 2.00 MHz over the corners (extracted core) |
| `runs/crossed_corners.md` | `make crossed` | every row holds at eight crossed corners; smallest saturation margin 78.5 mV |
| `runs/model_curves.md` | `make model_curves` | the model's gain against IF and rejection against blocker offset at tt and ss_hot, 3 dB down at 1.5 MHz |
| `runs/cosim_tt.md` | `make cosim` | the whole transistor chain with the state machine in d_cosim (schematic core): code 31, -0.44 mV left, settled 4.86 us after en |
| `runs/supply_offsets.md` | `make supply_code0` | the supply samples at code 000000: 42.6 dB at worst (extracted core) |
| `runs/coupling.md` | `make coupling` | the quadrature receiver beside a lone path at tt: I's gain 0.019 dB below the lone path's, 1.12 dB more loss at the pins (extracted core) |

`make steps` (`runs/steps_tt.md`) and `make floor` (in `runs/cpu.md`) were not rerun on these cells, and their records name the earlier cells they ran on. The CI run took 81.5 minutes and 150.5 CPU-minutes on two cores (`taskset -c 0,1`, `runs/cpu.md`), where commit fd10af0's took 69.6 minutes on the same machine.

![Layout of the sampling core](doc/core_layout.png)

## Using it

The sign-off tool `signoff` is needed; it is installed on the project's machines, and only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. ngspice, Icarus Verilog, Python 3 with numpy, scipy and pytest are installed by the Makefile where missing; Magic, netgen, KLayout, Yosys, OpenROAD and the OpenROAD flow scripts (at $FLOW_HOME) come with the machine, and the Makefile stops where one is missing.

Two commands do all the set-up on a fresh machine:

```
make conversion   # installs what it needs, draws the core, then the whole chain converts two tones at tt
make test         # the project's tests, the core's layout, then signoff run on signoff/core.toml, signoff/seltap.toml and signoff/seltap_iq.toml
```

`make deps` installs without running anything. `make layout` builds the core's GDS into build/layout/, `make picture` draws doc/core_layout.png from it, and `make plots` draws the datasheet's curves (doc/gain_if.png, doc/rejection.png, doc/calibration.png, doc/image_rejection.png) from the recorded model runs, installing matplotlib for it. Runs too long for CI are make targets whose results are recorded in runs/: `make history` (G_H, history pole and dump offset transfer at the four corners), `make supply_code0` (the supply samples at trim code 000000), `make crossed` (the short benches at the crossed corners), `make model_curves` (the model's gain against IF and rejection against blocker offset at tt and ss_hot, with a transistor check), `make linearity` (P1dB and IIP3 estimates from the TA's transfer curve at the four corners), `make compression` (the whole chain's in-band compression and blocker desense at tt and ss_hot), `make calibration_tone` (the model's calibration at ss_hot with an in-band tone at the pins), `make phases` (the quadrature receiver's two phase arrangements at ss_cold and ff_hot), `make image_rejection` (the model's image rejection against IF over 20 samples at tt and ss_hot), `make floor`, `make steps` and `make cosim` (one calibration of the whole transistor circuit with the state machine in ngspice's d_cosim).

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block (ta, bias, mixer, phase_driver, core, dac, ota, comparator), the path seltap and the quadrature receiver seltap_iq |
| layout/ | core.tcl, the Magic script that draws the sampling core, and core_png.py, which draws its picture |
| rtl/ | seltap_ctrl.sv, the calibration state machine, with a parameter for one or two paths |
| model/ | the real-number SystemVerilog model (seltap_model, one seltap_side per side), its Icarus benches, the block runs that give its parameters (blocks/, blocks.py), the whole-chain deck it is compared with (chain.sp), and the command benches calibration, agreement and curves |
| flow/ | the OpenROAD flow of seltap_ctrl on sky130hd (config.mk, constraint.sdc, run.sh) and figures.py, which reads its final report |
| benches/ | ngspice testbenches, one per bench of the configurations, and the crossed corners |
| measure/ | the Python measurements that the benches' post scripts run |
| tests/ | pytest tests of the measurements and the logic benches; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the configurations (seltap.toml for the path, seltap_iq.toml for the quadrature receiver, core.toml for the drawn core), the locked limits and the pending list, empty while every row is met |
| doc/ | the datasheet, the design review table, the design failures, the layout picture and the curves |
| runs/ | recorded runs that are too long for CI |
| cosim/ | the d_cosim deck of `make cosim` |
| tools/ | the logic benches' runner, the reports of the co-simulation, the linearity, compression and calibration-with-a-tone records, the crossed corners' table and the datasheet's plots |
