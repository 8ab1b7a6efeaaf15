Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second review of the plan added three cases (C1 to C3). Every finding below was worked through
again on the circuit as built. Figures are from schematic simulations at tt unless a corner is
named, and each names the bench that made it (``signoff sim signoff/seltap.toml BENCH``). Rows of the
project's own configuration named in the last column are in ``signoff/seltap.toml``.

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
     - V_cm = 0.3 V (0.34 V with resistors high) from ibias; input pairs at l = 0.18 (OTA) and
       0.25 (comparator), n-wells on their sources; the OTA makes its own low-overdrive tail bias.
     - Bench ``op`` prints V_DS - V_DSAT and the current of every device of the bias block, the TA,
       the OTA and the comparator, at every corner. Conversion at ss_cold is a row of the spec (``gain``).
   * - R2
     - The R_f loop's lead capacitor hangs on the TA output and adds to the mixer node.
     - Blocks gain.
     - C_f in series with R_z across R_f. With the buffered dump nodes (R10) the TA's output
       admittance no longer loads the history node at all.
     - Bench ``transconductor`` prints g_m from the pin (22.0 mS), output capacitance (77 fF) and
       G_T (110 uS, now unused) at every corner; ``ta_stability`` (bench ``stability``, 105 deg).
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
     - Bench ``steps`` (``make steps``, ``runs/steps_tt.md``) measures G_H from a current step
       into the history nodes: 59.6 uS at tt, against f_s C_R = 56.3 uS. It is too long for CI and
       was run at tt only; the other corners and the extracted core are not done.
   * - R5
     - CI took about 290 CPU-minutes, over 120 minutes on two cores.
     - Blocks every row on a smaller machine.
     - Conversion window 0.6 to 2.6 us. The supply bench needs 1 us of settling (the offset of
       code 111111 otherwise leaves 0.26 mV at 1 MHz) and one period. The steps bench and the
       supply floor are recorded runs outside CI.
     - Each run's time in ``runs/cpu.md``, from the CI run. The whole is over 200 CPU-minutes
       and stands on the pending list as ``cpu_budget``; the two-core run was not made. The
       floor (supply bench without ripple, ``make floor``, cells of commit 0565952) is 0.0017 mV at
       tt, under the 0.02 mV that the supply budget allows.
   * - R6
     - The comparator's latch pairs add 1.4 to 2.5 mV of offset, and a plain search leaves a full LSB.
     - Blocks offset.
     - Input pair of 110 um2 per device at l = 0.25; a half-LSB unit during the search.
     - Row ``comparator_offset`` (bench ``comparator``, 20 samples, sigma 0.895 mV). The model
       sweep of 128 offsets is not built; the logic bench's plant sweeps 128 offsets and finds
       a largest residual of 0.322 mV with a perfect comparator.
   * - R7
     - A polarity slip at the comparator or the DAC passes CI.
     - Blocks offset on silicon.
     - The signs are measured on transistors and held by rows.
     - Rows ``comparator_plus``, ``comparator_minus`` (bench ``comparator``) and ``dac_sign``
       (bench ``dac``: +0.86 mV of differential precharge for one code up at tt). The planted
       faults come with the model.
   * - R8
     - calibration_time printed as a cycle count can't fail.
     - Row not measured as defined.
     - Time from en until the output stays within half an LSB, from the model.
     - Not built: the model and its two planted faults are on the pending list.
   * - R9
     - After en, the TA's gates settle through slow RC's, over 1 us at ss_cold.
     - Blocks startup.
     - Restart switch across R_f for 16 clk_ctl cycles. The PMOS gate is fed from the bias block
       through 1.5 kohm into 3 pF (4.5 ns) and needs none.
     - Bench ``startup`` (row ``startup``) with restart driven as the state machine drives it:
       0.53 us at tt and 0.84 us at ss_cold, the worst corner (CI run of commit 0565952).
   * - R10
     - Mixer node switched at f_LO between the history node and a shared dump at V_cm: its
       capacitance (about 100 fF through C_c) and the TA's output conductance at 900 MHz (about
       300 uS) loaded the history node with 218 uS, and the gain was 25.9 dB.
     - Blocked gain.
     - Each side's dump node is held at its own history voltage by a unity-gain OTA, so the mixer
       node swings between equal voltages; C_H went from 9 pF to 4.2 pF.
     - Bench ``steps`` (G_H 59.6 uS, ``runs/steps_tt.md``) and ``conversion`` (40.1 dB at tt,
       38.2 dB at ss_hot, CI run of commit 0565952).
   * - C1
     - 10 mV of 1 MHz supply ripple is amplified about 60 times at the TA output through R_f C_G.
     - Blocks gain at ss_cold.
     - The PMOS gate follows vdd through 1.5 kohm from a vdd-referenced replica, and the NMOS
       gate carries the R_f loop with R_f C_N = 0.5 us (170 kohm, 3 pF).
     - Bench ``transconductor``, row ``ta_supply_ripple``: 4.3 mV at the TA output for 10 mV on
       vdd at tt, 7.3 mV at ss_hot. Bench ``conversion`` with the 10 mV ripple on vdd
       (``--at ripple=10m``, outside CI): 40.10 dB at tt (cells of commit fd726d1) and 40.18 dB at
       ss_cold (commit 0565952), against 40.14 dB and 40.25 dB without it in the CI run of 0565952.
   * - C2
     - A shunt across the RF pins leaves 2.4 mV of a 1 mV in-band tone at the comparator.
     - Blocks offset.
     - Behind a 10 pF input capacitor, a series switch and a shunt to vss in each input.
     - Bench ``transconductor``, row ``mute_attenuation``: 79 dB at 900.5 MHz at tt, 70 dB at ss_hot.
   * - C3
     - The half unit's polarity was undefined; adding in the code's direction leaves the code one LSB low.
     - Blocks offset.
     - The half unit lowers if_p - if_n by half an LSB (one unit on side n) while on.
     - Row ``half_sign`` (bench ``dac``: -0.53 of a code's step at tt); the logic bench requires
       the best code with a perfect comparator.
