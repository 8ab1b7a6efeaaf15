Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second review of the plan added three cases (C1 to C3). Every finding below was worked through
again on the circuit as built. The design as built was reviewed once more (R11 to R17) before the
core was drawn, and the signed-off path again (R18 to R23) before it is used twice in the
quadrature receiver, whose plan was reviewed with it (R24 to R28). Figures are from schematic
simulations at tt unless a corner is named, and each names the bench that made it
(``signoff sim signoff/seltap.toml BENCH``). Rows of the project's own configuration named in the
last column are in ``signoff/seltap.toml``, and those of the quadrature receiver in
``signoff/seltap_iq.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PMOS input pairs of the OTA and the comparator at V_cm = 0.5 V leave their tails about
       10 mV at 1.62 V, -40 C.
     - Blocks gain and calibration at ss_cold.
     - V_cm = 0.3 V (0.34 V with resistors high) from ibias; input pairs at l = 0.5 (OTA, since
       R11) and 0.25 (comparator), n-wells on their sources; the OTA makes its own low-overdrive
       tail bias, which keeps 95 mV at ss_cold.
     - Bench ``op`` prints V_DS - V_DSAT and the current of every device of the bias block, the TA,
       the OTA and the comparator, at every corner. Conversion at ss_cold is a row of the spec (``gain``).
   * - R2
     - The R_f loop's lead capacitor hangs on the TA output and adds to the mixer node.
     - Blocks gain.
     - C_f in series with R_z across R_f. With the buffered dump nodes (R10) the TA's output
       admittance no longer loads the history node at all.
     - Bench ``transconductor`` prints g_m from the pin (22.1 mS), output capacitance (81 fF) and
       G_T (118 uS, now unused) at every corner; ``ta_stability`` (bench ``stability``, 106 deg; CI
       run of commit 86456d9).
   * - R3
     - Muting by cutting the TA bias changes alpha from 0.51 to 0.22 to 0.44.
     - Blocks offset.
     - Mute by a series switch and a shunt behind the input capacitor, with the TA biased.
     - Bench ``steps`` (``make steps``, recorded in ``runs/steps_tt.md``): the output step for one
       code unmuted is 0.99987 of the muted one at tt. The recorded d_cosim calibration is ``make cosim``
       (``runs/cosim_tt.md``).
   * - R4
     - Gain budget without capacitor corners and parasitics: 31.9 to 32.2 dB at C_x = 80 fF.
     - Degrades margin.
     - Budget at ss_hot with capacitors high; since R10 the history node is loaded by the
       rotating capacitors alone, so C_x no longer enters the gain.
     - ``make history`` (``runs/history.md``) measures G_H from a current step into the history
       nodes of the whole chain with the extracted core at every corner. The conversion rows run on
       the extracted core.
   * - R5
     - CI took about 290 CPU-minutes, over 120 minutes on two cores.
     - Blocks every row on a smaller machine.
     - Conversion window 0.6 to 2.6 us, supply window 1 to 2 us, start-up record 1.3 us; the
       long benches run on a smooth LO with KLU (R13). The steps bench and the supply floor are
       recorded runs outside CI.
     - Each run's time in ``runs/cpu.md``: with the model, its faults and the flow the whole check
       took 178.3 CPU-minutes in 31.0 minutes on eight cores (CI run of commit 2490e9d), 168.3 in
       30.1 minutes in the final CI run (commit 57b9b91) and 135.4 CPU-minutes in 73.4 minutes on
       two (``taskset -c 0,1``, commit 1068051). The path of 5.8 mW with its new rows and the
       redrawn core took 49.5 CPU-minutes in 28.1 minutes on two cores (commit 4bc638c). The floor (supply
       bench without ripple, ``make floor``) is in ``runs/cpu.md``.
   * - R6
     - The comparator's latch pairs add 1.4 to 2.5 mV of offset, and a plain search leaves a full LSB.
     - Blocks offset.
     - Input pair of 110 um2 per device at l = 0.25; a half-LSB unit during the search.
     - Row ``comparator_offset`` (bench ``comparator``, 20 samples, sigma 0.895 mV). The logic
       bench's plant is the model, and its sweep of 128 offsets over +-20 mV with a perfect
       comparator ends within half an LSB of zero, or on either code of a tie within 20 uV, which
       two cases are (largest residual 0.334 mV for an LSB of 0.65 mV).
   * - R7
     - A polarity slip at the comparator or the DAC passes CI.
     - Blocks offset on silicon.
     - The signs are measured on transistors and held by rows.
     - Rows ``comparator_plus``, ``comparator_minus`` (bench ``comparator``) and ``dac_sign``
       (bench ``dac``: +0.79 mV of differential precharge for one code up at tt, CI run of commit
       86456d9). The model takes the comparator's sign and the DAC's signed step from its block
       runs (model/blocks), so a slip there drives the model's search away and fails ``offset``.
   * - R8
     - calibration_time printed as a cycle count can't fail.
     - Row not measured as defined.
     - Time from en until the output stays within half an LSB, from the model.
     - Bench ``calibration`` (row ``calibration_time``): the model, calibrated by the RTL, with
       +10 and -10 mV added to its offset at each corner, gives 4.91 us at every corner; a run
       whose final code lies more than one code from the best code of the exhaustive sweep prints
       no time. The planted fault ``step_last_two`` (STEP_LAST cut to 2) ends three codes from
       the best code at tt and so fails the row. The slower DAC step of R14 is not planted,
       because R14 showed it fails nothing.
   * - R9
     - After en, the TA's gates settle through slow RC's, over 1 us at ss_cold.
     - Blocks startup.
     - Restart switch across R_f for 16 clk_ctl cycles. The PMOS gate is fed from the bias block
       through 1.5 kohm into 3 pF (4.5 ns) and needs none.
     - Bench ``startup`` (row ``startup``) with restart driven as the state machine drives it:
       0.67 us at tt and 0.84 us at ss_cold, the worst corner, with the extracted core (CI run of
       commit 86456d9).
   * - R10
     - Mixer node switched at f_LO between the history node and a shared dump at V_cm: its
       capacitance (about 100 fF through C_c) and the TA's output conductance at 900 MHz (about
       300 uS) loaded the history node with 218 uS, and the gain was 25.9 dB.
     - Blocked gain.
     - Each side's dump node is held at its own history voltage by a unity-gain OTA, so the mixer
       node swings between equal voltages; C_H went from 9 pF to 4.2 pF, and to 3.15 pF drawn (R17).
     - Bench ``steps`` (G_H 59.6 uS, ``runs/steps_tt.md``) and ``conversion`` (39.4 dB at tt,
       37.8 dB at ss_hot with the extracted core, CI run of commit 86456d9).
   * - C1
     - 10 mV of 1 MHz supply ripple is amplified about 60 times at the TA output through R_f C_G.
     - Blocks gain at ss_cold.
     - The PMOS gate follows vdd through 1.5 kohm from a vdd-referenced replica, and the NMOS
       gate carries the R_f loop with R_f C_N = 0.5 us (170 kohm, 3 pF).
     - Bench ``transconductor``, row ``ta_supply_ripple``: 4.4 mV at the TA output for 10 mV on
       vdd at tt, 7.1 mV at ss_hot (CI run of commit 86456d9). Bench ``conversion`` with the 10 mV ripple on vdd
       (``--at ripple=10m``, outside CI): 40.10 dB at tt (cells of commit fd726d1) and 40.18 dB at
       ss_cold (commit 0565952), against 40.14 dB and 40.25 dB without it in the CI run of 0565952,
       on the first circuit's schematic; not rerun on the present cells.
   * - C2
     - A shunt across the RF pins leaves 2.4 mV of a 1 mV in-band tone at the comparator.
     - Blocks offset.
     - Behind a 10 pF input capacitor, a series switch and a shunt to vss in each input.
     - Bench ``transconductor``, row ``mute_attenuation``: 79 dB at 900.5 MHz at tt, 70 dB at ss_hot
       (CI run of commit 86456d9).
   * - C3
     - The half unit's polarity was undefined; adding in the code's direction leaves the code one LSB low.
     - Blocks offset.
     - The half unit lowers if_p - if_n by half an LSB (one unit on side n) while on.
     - Row ``half_sign`` (bench ``dac``: -0.52 of a code's step at tt); the logic bench requires
       the best code with a perfect comparator.
   * - R11
     - Each dump OTA's offset reaches H G_HD/G_R times over (about 3.5), and with 3 mV of OTA
       offset sigma the offset before trim (5 to 39 mV at code 111111 in the first CI run) could
       leave the DAC's range.
     - Blocks offset on silicon.
     - OTA input pair 50 um2 per device at l = 0.5, load 64 um2 at l = 2: offset sigma 3.55 mV
       went to 1.33 mV (bench ``ota``, 20 samples). Miller capacitor 1.5 pF and nulling resistor
       3.2 kohm keep the phase margin at 75 deg or more.
     - ``make history`` (``runs/history.md``) applies 1 mV to one dump OTA at every corner: H moves
       2.35 times as much at tt and 3.8 times at ff_hot. Row ``ota_offset`` (bench ``ota``) holds
       the sigma to 1.40 mV, derived in ``signoff/seltap.toml`` from the DAC's range at ff_hot and
       that factor. The supply samples' output offsets at codes 111111 and 000000 are in
       ``runs/supply_offsets.md``. The model takes G_HD and each OTA's offset from block runs at
       the sample's seed (bench ``calibration``, CI run of commit 2490e9d): offsets before trim of
       -7.48 to +9.14 mV over 20 samples, and 1.90 mV at most after it (row ``offset``).
   * - R12
     - A model fed by the TA's g_m alone reads about 1.4 dB above the transistors.
     - Blocks model agreement.
     - The model carries the switch loss (conv_gm against g_m, 0.90 at tt), the mixer node's
       G_HD, the capacitances of the extracted core and the TA's coupling capacitor seen on H at
       the IF (1.04 pF at tt), each from a block run at the corner (model/blocks).
     - The model's gain at f_LO + 0.5 MHz is 0.22 to 0.41 dB above the conversion bench's at the
       four corners (CI run of commit 2490e9d, ``runs/model_agreement.md``). Row
       ``model_agreement`` (bench ``model``) compares both at f_LO + 1 MHz on the same tone and
       fit: 0.13 to 0.32 dB over the corners.
   * - R13
     - Shorter records alone cannot bring CI under 200 CPU-minutes.
     - CI overruns on two cores.
     - LO and LOB from a smooth tanh source with the same edges (no breakpoints), KLU in the
       whole-chain benches, supply samples started at their settled charges, start-up record 1.3 us.
     - ``runs/cpu.md``: each bench's CPU time (100.6 CPU-minutes before the model, against about
       265 before these changes, and 178.3 with the model), and the option measurements. The
       model bench's transistor run is one 1.3 us record at f_LO + 1 MHz, about 3.5 CPU-minutes
       a corner, not a second conversion bench.
   * - R14
     - The planned model and logic faults would fail nothing.
     - The specification's model and logic faults would be missing.
     - Faults that the model sees (DAC step resistor, STEP_LAST).
     - ``tests/faults/dac_step_tenth.patch`` (the DAC step resistor at a tenth of its length)
       fails ``offset``, and ``tests/faults/step_last_two.patch`` (STEP_LAST cut to 2) fails
       ``calibration_time``. The other circuit fault cuts the OTA's Miller capacitor to a quarter
       (``tests/faults/ota_miller_quarter.patch``, failing ``ota_stability``), and the layout
       fault slips one unit in the common-centroid map (``tests/faults/core_map_slip.patch``,
       failing LVS in ``signoff/core.toml``).
   * - R15
     - The dump OTA's loop was not shown, the phase driver's wire estimate would count the
       phase line twice once the core is extracted, the supply bench ran at one code, and the
       noise estimate added a fixed density.
     - Degrades the evidence.
     - Dump OTA loop with its real load; the phase driver keeps 5 fF of its own wire; supply at
       code 000000 recorded; the noise estimate builds every term from the circuit at the corner.
     - Row ``dump_stability`` (bench ``stability``, Tian injection, LOB static high so that the
       dump capacitor, the mixer node and the TA through C_c load it). ``make supply_code0``
       (``runs/supply_offsets.md``). Bench ``noise`` prints the folded TA term, the sampling
       network (4 k T f_s C_R, with C_R measured at the corner), the dump OTA (f_LO C_x times its
       noise) and the output OTA (f_s C_R times its noise), each by name. It remains an estimate.
   * - R16
     - The op bench ran in no row, and at ff_hot the TA's PMOS cascode had 17 mV and the bias
       replica's cascode was in triode.
     - Degrades the TA's current and output resistance at the fast corner.
     - TA NMOS input w = 300, vcasn diode w = 0.5 (its source 89 mV at ss_hot). The replica's
       cascode could not be saturated with its drain on vbpt; R19 mends it.
     - Row ``saturation_margin`` (bench ``op``, at 1.62, 1.8 and 1.98 V at every corner, floor
       50 mV), met since R19; three attempts with the earlier replica are kept in
       ``runs/saturation_margin/``.
       ``make crossed`` runs the short benches at eight crossed corners (``runs/crossed_corners.md``).
   * - R17
     - The dump OTA's bandwidth and the TA's coupling capacitor put about 1.5 pF on H beside C_H,
       so the history pole sat at 1.5 MHz.
     - Degrades the IF response.
     - C_H cut from 4.2 to 3.15 pF (six units and a fraction), C_B 2.5 pF (four units and a
       fraction), both drawn in ``layout/core.tcl``.
     - ``make history`` (``runs/history.md``): G_H and the history pole of the whole chain at every
       corner. Row ``history_pole`` of ``signoff/core.toml`` holds the extracted core's own pole.
       The model carries the dump OTA's lag and the TA's coupling capacitor seen on H (1.04 pF at
       tt, from the TA block run), and its gain at f_LO + 1 MHz is within 0.32 dB of the
       transistors at every corner (row ``model_agreement``, ``runs/model_agreement.md``).
   * - R18
     - The datasheet's 1 dB compression point (-10.7 dBm) came from the TA's transfer curve alone,
       but if_p and if_n sit at V_cm = 0.3 V and can swing only about 0.25 V down, so the chain
       clips about 30 dB lower.
     - An SoC that plans its gain from the datasheet saturates the IF.
     - Both limits are measured on the whole chain and stated apart in the datasheet. The
       desense run showed that a blocker at f_LO + 20 MHz is limited by the history nodes, which
       it drives below vss, and not by the TA.
     - ``make compression`` (``runs/compression.md``, extracted core): a tone at f_LO + 0.5 MHz at
       five levels and a blocker at f_LO + 20 MHz at six levels beside the 0.4 mV tone, at tt and
       ss_hot.
   * - R19
     - The bias replica's cascode drain sat on vbpt, so the cascode was in triode (-541 mV at
       ff_hot) and the TA current followed vdd (1.55 to 2.05 mA at ff_hot).
     - Blocks ``saturation_margin``; g_m and power moved with the supply.
     - The replica is one finger of each of the TA's four devices, with its NMOS gate on its own
       output as the TA's is through R_f, so its PMOS cascode drain is at the TA's drain level. A
       copy of its NMOS pair and a PMOS mirror return its current onto vbpt against the 20 uA
       reference, and the TA (50 fingers) carries 50 times that.
     - Rows ``saturation_margin`` (79 mV at worst, ss_cold and 1.62 V), ``ta_current`` (1020 to
       1051 uA over the corners and supplies, bench ``op``), ``replica_stability`` (96 to 98
       degrees, bench ``stability``) and the spec's ``startup`` (bench ``startup``, extracted
       core). ``runs/saturation_margin.md``.
   * - R20
     - The TA's own PMOS cascode had 36 mV at ff_hot and 1.62 V, and the record said 59 mV.
     - Degrades the TA's output resistance at the fast corner.
     - PMOS cascodes at l = 0.18, whose higher threshold lifts their source, balanced against the
       PMOS input's margin at ss_cold; NMOS cascode fingers of 1 um. The record is corrected.
     - Row ``saturation_margin``: the TA's PMOS cascode has 88 mV at ff_hot and 1.62 V, its PMOS
       input 101 mV at ss_cold and 1.62 V (bench ``op``).
   * - R21
     - With 70 dB of mute at ss_hot a strong in-band tone during calibration reaches the
       comparator and can push the held offset over 4 mV.
     - Degrades offset whenever the LNA passes a strong signal during calibration.
     - The mute is an output of the IP, so that the SoC switches its LNA off with it, and the
       mute's shunt switch is three times wider (79 dB at ss_hot). Deciding each step by a
       majority of three strobes was tried and dropped: the strobes, 71 ns apart, see the same
       phase of a 0.5 MHz tone, and the step grew from 17 to 21 cycles.
     - ``make calibration_tone`` (``runs/calibration_tone.md``): the model's calibration at ss_hot
       over 20 samples against the tone's amplitude at the pins. Row ``mute_attenuation`` (bench
       ``transconductor``).
   * - R22
     - The core's phase lines coupled unequally into side p and side n (share0 1.55 fF into h_p
       and 6.10 fF into h_n), which left -0.69 mV on b_p - b_n at zero input, moving with vdd.
     - Degrades offset and puts a frame-rate spur on the output.
     - Each bus pair runs the whole width between vss shields on m3, and the phase lines end at
       the last switch.
     - Row ``zero_input_mean`` of ``signoff/core.toml`` (at most 0.1 mV, extracted core, under
       1 uV at three corners) and the planted fault ``core_buffer_shield``, which leaves out the
       buffer pair's shields and fails it.
   * - R23
     - The n ports sat inside the core, the switch guard rings reached vss through one li strip,
       the MIM bottom plates through one via, and the C_H units of p and n had centroids 145 um
       apart. The rotating nodes carried 52 to 57 fF of wiring, 4.5 fF apart between slots.
     - Degrades matching and substrate noise once other blocks sit beside the core; the wiring
       raised G_H 12% above f_s C_R.
     - p and n ports at mirrored edges; an m1 rail with two contacts per switch ring and vss
       straps at both ends; the bottom-plate sheet tied by four vias at each end; C_H and C_B of
       each side split about the centre; the rotating units in one row over the switches
       (41.5 to 41.8 fF each). The extra wiring on H moved the chain's history pole to 1.87 MHz,
       so C_H went from 3.15 to 2.9 pF.
     - LVS and both rows of ``signoff/core.toml``; ``make history`` (``runs/history.md``) for the
       chain's pole.
   * - R24
     - Two paths in one netlist cost about 2.8 times one path per simulated microsecond, so every
       whole-chain bench on both paths at every corner would take CI past two hours on two cores.
     - Nothing lands on a two-core machine.
     - The specification's rows stay on the single path in ``signoff/seltap.toml``, unchanged in
       cost. ``signoff/seltap_iq.toml`` runs both paths on transistors once, at tt, and takes its
       mismatch figures from the model with both paths' parameters drawn per sample. The two
       configurations run side by side in CI. The coupling against a lone path is a record
       (``make coupling``), because the lone path added about 80% to the two-path run.
     - ``runs/cpu.md`` with both configurations (CI of 5cfd124 under ``taskset -c 0,1``: 81.5
       minutes); bench ``quadrature`` (one 2.6 us run at tt).
   * - R25
     - 0.5 dB of gain error and 3.5 degrees of phase error give 27.5 dB of image rejection
       together, though each alone passes 30 dB; a tone on the supply samples leaks into the
       1 MHz fit.
     - The budget split was wrong, and the supply row would fail.
     - One joint limit on image rejection, from the gain ratio and phase error measured
       together. No tone on the supply samples. The first model run showed the paths' own bias
       blocks to be the largest term: each TA's current follows its one-finger replica, and the
       I/Q gain ratio spread over -2.9 to +1.6 dB in 20 samples (15.7 dB at worst). Both paths'
       TA gate lines are now joined, so the two replica loops set one vbpt.
     - Rows ``image_rejection`` (model, 20 samples, the Q path's blocks at another seed),
       ``image_rejection_nominal``, ``iq_gain_ratio`` and ``iq_phase_error`` (bench
       ``quadrature``); ``make image_rejection`` (``runs/image_rejection.md``).
   * - R26
     - A bias line shared by both paths, pulled down by one 20 uA mirror, would slew its 16 to
       17.6 pF at ss_cold for about 1.5 us.
     - Blocks ``startup`` at ss_cold.
     - Each path keeps its own bias block. Their TA gate lines are joined (R25), so the pull-down
       and the load both double and the line slews as in one path; the replica loops act as one.
     - Rows ``startup_iq`` (bench ``startup_iq`` at ss_cold, both paths) and
       ``replica_stability`` (bench ``stability_iq``, the joined loops at every corner).
   * - R27
     - The power budget left out the second path's LO buffers and phase drivers: two paths at
       1.05 mA a side come to 11.64 mW.
     - Leaves no margin on the 12 mW row.
     - Each path at 5.8 mW or less (R27 of the single path, 5.51 mW); the receiver's ibias pin
       takes 40 uA, 20 uA for each bias block.
     - Row ``path_power`` (bench ``conversion``) and ``iq_power`` (bench ``quadrature``).
   * - R28
     - The gain budget counted the current change at tt only, and a second TA pair on the same
       pins loads the 100 ohm source by a further 1.1 dB.
     - Degrades margin and the source-referred gain.
     - The rows stay referred to the pins, and the source-referred gain is stated beside them.
       The input capacitor and the TA's gates were left as they are, because a smaller input
       capacitance means a smaller TA and less g_m in both paths.
     - Row ``gain`` at every corner (single path); ``q_gain``, with ``pin_amplitude_mv`` and
       ``source_gain_q_db`` printed by bench ``quadrature``; the pin loss against a lone path in
       ``make coupling`` (``runs/coupling.md``).
