# Crossed corners

The locked corners pair slow transistors with the low supply and high passives, and fast transistors with the high supply and low passives. Here the short benches of each block run at the crossings between them that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, tt, ss or ff transistors, resistors and capacitors high or low together). Every figure below is from the schematic. The sampling core's own bench is not here yet (adding core to CROSSED_BENCHES in the Makefile will run it), and no whole-chain bench (conversion, supply, startup) was run.

## Corners

The corners are in benches/crossed_corners.toml. For ss with low passives and ff with high passives, both temperatures were run at the supply that is harder for that process: 1.62 V for ss (headroom), 1.98 V for ff (current and the fast corner's thin cascode margins).

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 85 C | low |
| ff_cold_highv | ff | 1.98 V | -40 C | low |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |
| ss_passives_low_cold | ss | 1.62 V | -40 C | low |
| ss_passives_low_hot | ss | 1.62 V | 85 C | low |
| ff_passives_high_hot | ff | 1.98 V | 85 C | high |
| ff_passives_high_cold | ff | 1.98 V | -40 C | high |

## How it was run

`make crossed` at commit e529dcb (cells unchanged since the CI run of commit 0565952) writes build/crossed.toml, runs

    signoff sim build/crossed.toml BENCH --corner CORNER --samples 0 --out build/crossed/CORNER/BENCH

for the benches transconductor, op, stability, comparator, dac and noise at each corner, two at a time, and collects the figures with tools/crossed_corners.py. The 48 runs took 6.3 CPU-minutes (3.3 minutes of wall time). Each run exited 0, so signoff met every row it judged. `--samples 0` leaves out the comparator's mismatch row, so the comparator ran once, without mismatch, and its offset_mv below says nothing about the offset spread.

For comparison, the same six benches were run at the four locked corners with the same command, `--out build/reference/CORNER/BENCH`, two at a time (24 runs, 2.8 CPU-minutes, same commit). Their values agree with the CI run of commit 0565952 wherever the Results table of Seltap gives one.

The op bench has no row yet (Seltap design review, R16). The op lines of the tables (op.saturation_margin_v, and op.ta_margin_v, op.bias_margin_v and op.ota_margin_v for each block) are computed by tools/crossed_corners.py from the printed margins. Each is the smallest V_DS - V_DSAT over the devices that must stay saturated, which are the TA's input pair and cascodes, the bias block's mirrors, reference and replica, and every device of the OTA. Switches and the comparator's latch are left out. No floor has been set for this margin, so the table marks only a device in triode (margin at or below 0).

## Results

Every row holds at every crossed corner. A device that must stay saturated is in triode at seven of the eight crossed corners, and at three of the four locked ones.

| Row or figure | Limit | Worst crossed corner | Worst locked corner |
|---|---|---|---|
| ota_stability | at least 60 deg | 70.3 deg (ss_passives_low_hot) | 73.2 deg (ff_hot) |
| ta_stability | at least 60 deg | 90.5 deg (ss_passives_low_cold) | 95.8 deg (ss_cold) |
| comparator_plus, comparator_minus | 1 and 0 | right decisions everywhere | right decisions everywhere |
| dac_sign | at least 0.2 mV | 0.623 mV (ss_passives_low_cold) | 0.748 mV (ff_hot) |
| half_sign | -0.7 to -0.3 | -0.521 to -0.523 | -0.523 to -0.527 |
| mute_attenuation | at least 60 dB | 70.0 dB (ss_passives_low_hot) | 70.1 dB (ss_hot) |
| ta_supply_ripple | at most 20 mV | 6.48 mV (tt_passives_high) | 7.32 mV (ss_hot) |
| noise_figure (stretch) | at most 10 dB | 5.49 dB (ff_lowv_hot) | 5.17 dB (ss_hot) |
| Saturation margin, TA | none yet, above 0 | -3.9 mV, xmpc (ff_lowv_hot) | 17 mV, xmpc (ff_hot) |
| Saturation margin, bias | none yet, above 0 | -0.541 V, xmptc (ff_passives_high_hot) | -0.541 V, xmptc (ff_hot) |
| Saturation margin, OTA | none yet, above 0 | 0.195 V, xdrive (ff_passives_high_hot) | 0.195 V, xdrive (ff_hot) |
| TA g_m from the pin (no row) | | 17.9 mS (ff_lowv_hot) | 20.9 mS (ff_hot, ss_hot) |

### The TA's PMOS cascode enters triode at ff_lowv_hot

At ff with 1.62 V and 85 C, the TA's PMOS cascode (xmpc in the ta cell) has -3.9 mV of V_SD above V_DSAT, against 17 mV at ff_hot and 55 mV at ss_hot. Its gate is on vss, so its source sits one V_SG above ground, while the R_f loop holds the output at the NMOS input's V_GS. The margin is therefore roughly the cascode's threshold (with its body on vdd) less the NMOS V_GS at the TA current. Both shrink at 85 C. The supply matters too, because the op figures do not depend on the passives: ff_passives_high_hot (1.98 V, 85 C) keeps 17 mV. Our reading is that the lower supply cuts the TA current (1528 uA against 2028 uA), which lowers the narrow cascode's V_SG more than the wide NMOS's V_GS. The same corner gives the lowest g_m from the pin (17.9 mS, 1.4 dB under the locked corners' 20.9 mS) and 727 uS of output conductance at 900 MHz.

Every TA row still holds there (mute 74.9 dB, ripple 2.1 mV, loop 105 deg). The conversion gain was not simulated at this corner. Scaling the ff_hot gain of 40.1 dB (Design failures, "Gain of 15.7 dB at ff_hot from the bench's bias clamp": signoff sim, schematic, cells of commit 8786f4f) by the g_m ratio gives about 38.8 dB, and scaling the ss_hot gain of 38.2 dB (CI run of commit 0565952) gives about 36.8 dB, both well above 32 dB, so a whole-chain run would not change the reading. It is worth one once the cascode is mended.

### The bias block's replica cascode is in triode at most corners

The replica cascode (xmptc in the bias cell) is in triode at tt (-0.107 V), ss_hot, ff_hot and at every crossed corner but ss_passives_low_cold, down to -0.541 V at ff_passives_high_hot, the same value as ff_hot. Its drain is the diode node vbpt, one V_SG of xmpt below vdd, while its gate on vss puts its source one V_SG above ground, so its V_SD falls one for one with the supply and it saturates only near 1.62 V with slow, cold transistors. The crossings add nothing here that the locked corners do not already show. Because the replica's input device then sees a smaller V_SD than the TA's, the TA current follows the supply through the short devices' output conductance: 1528 uA at ff_lowv_hot and 2028 uA at ff_passives_high_hot, for replica currents of 20.2 and 20.7 uA.

### Smaller margins

The DAC's precharge step is smallest at ss_passives_low_cold (0.623 mV per code, 17% below the locked minimum at ff_hot), where low resistors, the cold resistor value and a mirror current of 19.4 uA meet. dac_sign holds, but the trim range at the output shrinks in proportion, which the offset row (model, pending) will have to take from this corner. The bias block's vcasn source (xmpc1) keeps 16 mV at ss_passives_low_hot, as at ss_hot. The OTA phase margin is lowest at ss_passives_low_hot (70.3 deg). Low passives cost it about 15 degrees (72.7 deg at tt_passives_low against 87.6 deg at tt_passives_high), which we read as the Miller capacitor and nulling resistor both falling.

## Every figure

Made by tools/crossed_corners.py from the runs of `make crossed` at commit e529dcb (schematic). A figure printed more than once in a run (the comparator's measures, one per trial) is given as its range. A value that misses its row, and a device in triode, is set in bold.

| Row | Figure | Limit | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| dac_sign | dac.dac_step_mv | >= 0.2 mV | 0.7195 | 0.6886 | 1.061 | 0.6867 | 0.6233 | 0.6863 | 1.158 | 1.065 |
| half_sign | dac.half_ratio | >= -0.7 and <= -0.3 | -0.5217 | -0.5218 | -0.5227 | -0.5218 | -0.5211 | -0.5218 | -0.5227 | -0.5223 |
| comparator_plus | comparator.dec_plus_2mv | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_minus | comparator.dec_minus_2mv | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mute_attenuation | transconductor.mute_attenuation_db | >= 60 dB | 74.94 | 87.98 | 79.39 | 79.3 | 80.38 | 70.04 | 76.8 | 88.09 |
| ta_supply_ripple | transconductor.ripple_out_mv | <= 20 mV | 2.062 | 1.85 | 6.482 | 2.499 | 2.816 | 3.173 | 5.106 | 5.111 |
| noise_figure | noise.nf_db | <= 10 dB (stretch) | 5.485 | 3.88 | 4.628 | 4.844 | 4.577 | 5.387 | 4.848 | 3.655 |
| ota_stability | stability.ota_phase_margin_deg | >= 60 deg | 72.12 | 75.61 | 87.61 | 72.66 | 72.13 | 70.3 | 87.81 | 90.92 |
| ta_stability | stability.ta_phase_margin_deg | >= 60 deg | 105.1 | 107.8 | 108.1 | 100.8 | 90.46 | 93.77 | 109.5 | 113.4 |
| (no row) | op.saturation_margin_v | > 0 V (saturated) | **-0.284 bias_mptc triode** | **-0.171 bias_mptc triode** | **-0.107 bias_mptc triode** | **-0.107 bias_mptc triode** | 0.081 bias_mpt | **-0.022 bias_mptc triode** | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** |
| (no row) | op.ta_margin_v | > 0 V (saturated) | **-0.004 ta_mpc triode** | 0.160 ta_mn | 0.114 ta_mpc | 0.114 ta_mpc | 0.089 ta_mp | 0.055 ta_mpc | 0.017 ta_mpc | 0.160 ta_mn |
| (no row) | op.bias_margin_v | > 0 V (saturated) | **-0.284 bias_mptc triode** | **-0.171 bias_mptc triode** | **-0.107 bias_mptc triode** | **-0.107 bias_mptc triode** | 0.081 bias_mpt | **-0.022 bias_mptc triode** | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** |
| (no row) | op.ota_margin_v | > 0 V (saturated) | 0.199 ota_drive | 0.232 ota_drive | 0.214 ota_drive | 0.214 ota_drive | 0.234 ota_drive | 0.198 ota_drive | 0.195 ota_drive | 0.232 ota_drive |

| Figure | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|
| transconductor.gm_eff_ms | 17.91 | 25.62 | 22.45 | 21.41 | 23.7 | 19.95 | 21.95 | 26.83 |
| transconductor.mute_attenuation_db | 74.94 | 87.98 | 79.39 | 79.3 | 80.38 | 70.04 | 76.8 | 88.09 |
| transconductor.g_out_us | 727.5 | 737.4 | 430.6 | 449.5 | 365 | 367.9 | 833.8 | 717.4 |
| transconductor.c_out_ff | 87.66 | 72.96 | 78.69 | 75.16 | 71.31 | 82.79 | 88.09 | 75.36 |
| transconductor.gt_us | 181.9 | 184.3 | 107.7 | 112.4 | 91.26 | 91.98 | 208.4 | 179.3 |
| transconductor.rejection_db | 13.71 | 14.66 | 3.765 | 12.05 | 11.01 | 9.97 | 5.838 | 5.83 |
| transconductor.ripple_out_mv | 2.062 | 1.85 | 6.482 | 2.499 | 2.816 | 3.173 | 5.106 | 5.111 |
| transconductor.supply_ripple_mv | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| op.ota_ref_p_vmargin | 0.7287 | 1.071 | 0.8829 | 0.8829 | 0.6847 | 0.6916 | 1.08 | 1.071 |
| op.ota_ref_n_vmargin | 0.5282 | 0.629 | 0.5885 | 0.5885 | 0.6593 | 0.5599 | 0.5296 | 0.629 |
| op.ota_sink_vmargin | 0.4488 | 0.6653 | 0.5481 | 0.5481 | 0.2907 | 0.4235 | 0.7982 | 0.6653 |
| op.ota_diode_vmargin | 0.8756 | 1.097 | 0.9903 | 0.9903 | 1.118 | 0.8995 | 0.8783 | 1.097 |
| op.ota_tail_vmargin | 0.5344 | 0.6641 | 0.5667 | 0.5667 | 0.2372 | 0.4583 | 0.8828 | 0.6641 |
| op.ota_inp_vmargin | 0.2235 | 0.4383 | 0.3501 | 0.3501 | 0.487 | 0.2692 | 0.2223 | 0.4383 |
| op.ota_inn_vmargin | 0.2294 | 0.4443 | 0.3557 | 0.3557 | 0.493 | 0.2748 | 0.228 | 0.4443 |
| op.ota_load_d_vmargin | 0.5281 | 0.6313 | 0.5891 | 0.5891 | 0.6589 | 0.5591 | 0.5309 | 0.6313 |
| op.ota_load_vmargin | 0.5339 | 0.6372 | 0.5947 | 0.5947 | 0.6648 | 0.5646 | 0.5365 | 0.6372 |
| op.ota_drive_vmargin | 0.1986 | 0.2322 | 0.2135 | 0.2135 | 0.2339 | 0.1976 | 0.1954 | 0.2322 |
| op.ota_source_vmargin | 1.181 | 1.571 | 1.374 | 1.374 | 1.216 | 1.181 | 1.536 | 1.571 |
| op.ota_ref_p_ua | 10.8 | 11.23 | 10.85 | 10.85 | 10.21 | 10.51 | 11.4 | 11.23 |
| op.ota_sink_ua | 10.73 | 11.27 | 10.81 | 10.81 | 9.799 | 10.39 | 11.64 | 11.27 |
| op.ota_tail_ua | 52.94 | 55.48 | 53.3 | 53.3 | 47.34 | 51.22 | 58.12 | 55.48 |
| op.ota_inp_ua | 26.48 | 27.75 | 26.66 | 26.66 | 23.68 | 25.62 | 29.07 | 27.75 |
| op.ota_inn_ua | 26.46 | 27.72 | 26.64 | 26.64 | 23.66 | 25.6 | 29.05 | 27.72 |
| op.ota_source_ua | 108 | 113.8 | 109.1 | 109.1 | 98.42 | 104.8 | 118.1 | 113.8 |
| op.ota_supply_ua | 182.5 | 191.8 | 184.1 | 184.1 | 165.8 | 176.9 | 199.2 | 191.8 |
| op.comparator_strobe_p_vmargin | -0.621 | -0.6352 | -0.6675 | -0.6675 | -0.4813 | -0.6537 | -0.7783 | -0.6352 |
| op.comparator_strobe_n_vmargin | 1.568 | 1.947 | 1.757 | 1.757 | 1.587 | 1.569 | 1.928 | 1.947 |
| op.comparator_tail_vmargin | 1.053 | 1.295 | 1.23 | 1.23 | 1.049 | 1.147 | 1.383 | 1.295 |
| op.comparator_inp_vmargin | 0.4614 | 0.6162 | 0.4811 | 0.4811 | 0.5016 | 0.3659 | 0.4898 | 0.6162 |
| op.comparator_inn_vmargin | 0.4614 | 0.6162 | 0.4811 | 0.4811 | 0.5016 | 0.3659 | 0.4898 | 0.6162 |
| op.comparator_cross_pos_vmargin | -0.05789 | -0.03847 | -0.04979 | -0.04979 | -0.03905 | -0.05963 | -0.05851 | -0.03847 |
| op.comparator_cross_neg_vmargin | -0.05789 | -0.03847 | -0.04979 | -0.04979 | -0.03905 | -0.05963 | -0.05851 | -0.03847 |
| op.comparator_latch_pos_vmargin | -0.04817 | -0.03122 | -0.04028 | -0.04028 | -0.0312 | -0.04811 | -0.04817 | -0.03122 |
| op.comparator_latch_neg_vmargin | -0.04817 | -0.03122 | -0.04028 | -0.04028 | -0.0312 | -0.04811 | -0.04817 | -0.03122 |
| op.comparator_reset_dp_vmargin | -0.3674 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4405 | -0.2928 |
| op.comparator_reset_dn_vmargin | -0.3674 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4405 | -0.2928 |
| op.comparator_reset_pos_vmargin | -0.3674 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4405 | -0.2928 |
| op.comparator_reset_neg_vmargin | -0.3674 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4405 | -0.2928 |
| op.comparator_buf_pos_p_vmargin | -0.6884 | -0.6763 | -0.7322 | -0.7322 | -0.5199 | -0.7121 | -0.851 | -0.6763 |
| op.comparator_buf_pos_n_vmargin | 1.568 | 1.946 | 1.757 | 1.757 | 1.586 | 1.568 | 1.928 | 1.946 |
| op.comparator_buf_neg_p_vmargin | -0.6884 | -0.6763 | -0.7322 | -0.7322 | -0.5199 | -0.7121 | -0.851 | -0.6763 |
| op.comparator_buf_neg_n_vmargin | 1.568 | 1.946 | 1.757 | 1.757 | 1.586 | 1.568 | 1.928 | 1.946 |
| op.comparator_dec_pa_vmargin | 1.561 | 1.945 | 1.755 | 1.755 | 1.586 | 1.568 | 1.917 | 1.945 |
| op.comparator_dec_pb_vmargin | 1.561 | 1.945 | 1.755 | 1.755 | 1.586 | 1.568 | 1.917 | 1.945 |
| op.comparator_dec_na_vmargin | -0.3673 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4404 | -0.2928 |
| op.comparator_dec_nb_vmargin | -0.3673 | -0.2928 | -0.3622 | -0.3622 | -0.2756 | -0.3976 | -0.4404 | -0.2928 |
| op.comparator_decb_pa_vmargin | -0.0541 | -0.03511 | -0.04441 | -0.04441 | -0.03384 | -0.0519 | -0.0541 | -0.03511 |
| op.comparator_decb_pb_vmargin | -0.6884 | -0.6763 | -0.7322 | -0.7322 | -0.5199 | -0.7121 | -0.8509 | -0.6763 |
| op.comparator_decb_na_vmargin | 0.2294 | 0.4018 | 0.3286 | 0.3286 | 0.4847 | 0.2795 | 0.2614 | 0.4018 |
| op.comparator_decb_nb_vmargin | 1.286 | 1.51 | 1.382 | 1.382 | 1.066 | 1.233 | 1.614 | 1.51 |
| op.comparator_supply_ua | 0.07679 | 0.0001635 | 0.000776 | 0.000776 | 1.999e-05 | 0.002225 | 0.1534 | 0.0001635 |
| op.bias_mn0_vmargin | 0.545 | 0.6447 | 0.6055 | 0.6055 | 0.6775 | 0.5775 | 0.545 | 0.6447 |
| op.bias_mn0_ua | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| op.bias_mn1_vmargin | 0.3776 | 0.6091 | 0.4758 | 0.4758 | 0.2156 | 0.3356 | 0.7346 | 0.6091 |
| op.bias_mn1_ua | 19.72 | 19.94 | 19.8 | 19.8 | 19.06 | 19.6 | 20.26 | 19.94 |
| op.bias_mp0_vmargin | 0.845 | 1.073 | 0.9675 | 0.9675 | 1.104 | 0.8784 | 0.8457 | 1.073 |
| op.bias_mp0_ua | 19.72 | 19.94 | 19.8 | 19.8 | 19.05 | 19.6 | 20.26 | 19.94 |
| op.bias_mn2_vmargin | 0.7246 | 0.9156 | 0.743 | 0.743 | 0.3776 | 0.5663 | 1.098 | 0.9156 |
| op.bias_mn2_ua | 20.24 | 20.41 | 20.19 | 20.19 | 19.47 | 19.98 | 20.67 | 20.41 |
| op.bias_mpt_vmargin | 0.231 | 0.4992 | 0.3318 | 0.3318 | 0.08086 | 0.1529 | 0.3141 | 0.4992 |
| op.bias_mpt_ua | 20.24 | 20.41 | 20.19 | 20.19 | 19.47 | 19.98 | 20.67 | 20.41 |
| op.bias_mptc_vmargin | -0.2841 | -0.171 | -0.1071 | -0.1071 | 0.4304 | -0.02171 | -0.5406 | -0.171 |
| op.bias_mptc_ua | 20.24 | 20.41 | 20.19 | 20.19 | 19.47 | 19.98 | 20.67 | 20.41 |
| op.bias_mpc1_vmargin | 0.1556 | 0.6347 | 0.3229 | 0.3229 | 0.202 | 0.01596 | 0.4811 | 0.6347 |
| op.bias_mpc1_ua | 18.23 | 19.16 | 18.62 | 18.62 | 17.38 | 17.28 | 19.59 | 19.16 |
| op.bias_mnc1_vmargin | 0.6418 | 0.7359 | 0.7026 | 0.7026 | 0.7612 | 0.6849 | 0.6511 | 0.7359 |
| op.bias_mnc1_ua | 18.23 | 19.16 | 18.62 | 18.62 | 17.38 | 17.28 | 19.59 | 19.16 |
| op.bias_mpcm_vmargin | 1.161 | 1.564 | 1.279 | 1.36 | 1.223 | 1.161 | 1.418 | 1.483 |
| op.bias_mpcm_ua | 397.2 | 405.5 | 399.5 | 401.7 | 380.6 | 396.7 | 415 | 403.2 |
| op.bias_mpst_vmargin | 1.28 | 1.681 | 1.434 | 1.479 | 1.336 | 1.282 | 1.58 | 1.636 |
| op.bias_mpst_ua | 20.36 | 20.87 | 20.45 | 20.5 | 19.37 | 20.13 | 21.31 | 20.8 |
| op.ta_mn_vmargin | 0.1541 | 0.1597 | 0.1711 | 0.1711 | 0.1233 | 0.2154 | 0.1143 | 0.1597 |
| op.ta_mn_ua | 1528 | 1523 | 1455 | 1455 | 1382 | 1428 | 2028 | 1523 |
| op.ta_mnc_vmargin | 0.26 | 0.45 | 0.3307 | 0.3307 | 0.4843 | 0.211 | 0.2927 | 0.45 |
| op.ta_mnc_ua | 1528 | 1523 | 1455 | 1455 | 1382 | 1428 | 2028 | 1523 |
| op.ta_mp_vmargin | 0.2691 | 0.5237 | 0.3521 | 0.3521 | 0.08897 | 0.1749 | 0.5012 | 0.5237 |
| op.ta_mp_ua | 1528 | 1523 | 1455 | 1455 | 1382 | 1428 | 2028 | 1523 |
| op.ta_mpc_vmargin | -0.003858 | 0.183 | 0.114 | 0.114 | 0.1955 | 0.05542 | 0.01682 | 0.183 |
| op.ta_mpc_ua | 1528 | 1523 | 1455 | 1455 | 1382 | 1428 | 2028 | 1523 |
| stability.ota_current_ua | 182.5 | 191.8 | 184.1 | 184.1 | 165.8 | 176.9 | 199.2 | 191.8 |
| stability.ota_offset_mv | 0.4251 | 0.3599 | 0.3551 | 0.3551 | 0.3183 | 0.3558 | 0.4143 | 0.3599 |
| stability.ota_comparator_cap_1mhz | 9.033e-13 | 9.297e-13 | 9.144e-13 | 9.144e-13 | 8.871e-13 | 8.906e-13 | 9.247e-13 | 9.297e-13 |
| stability.comparator_input_ff | 903.3 | 929.7 | 914.4 | 914.4 | 887.1 | 890.6 | 924.7 | 929.7 |
| stability.ota_crossover | 4.342e+07 | 7.088e+07 | 4.812e+07 | 5.222e+07 | 5.92e+07 | 4.231e+07 | 4.352e+07 | 7.228e+07 |
| stability.ota_crossover_phase | -107.9 | -104.4 | -92.39 | -107.3 | -107.9 | -109.7 | -92.19 | -89.08 |
| stability.ota_dc_loop_gain_db | 56.28 | 59.67 | 58.67 | 58.67 | 61.22 | 57.77 | 56.2 | 59.67 |
| stability.ota_ugb_mhz | 43.42 | 70.88 | 48.12 | 52.22 | 59.2 | 42.31 | 43.52 | 72.28 |
| stability.ota_supply_gain | 0.0005856 | 0.0003512 | 0.0004921 | 0.0004422 | 0.0005093 | 0.0005857 | 0.0004908 | 0.0003807 |
| stability.ota_psrr_1mhz_db | 64.65 | 69.09 | 66.16 | 67.09 | 65.86 | 64.65 | 66.18 | 68.39 |
| stability.ta_dc_loop_gain_db | 26.4 | 30.01 | 33.34 | 33.34 | 37.26 | 35.78 | 26.26 | 30.01 |
| stability.ota_phase_margin_deg | 72.12 | 75.61 | 87.61 | 72.66 | 72.13 | 70.3 | 87.81 | 90.92 |
| stability.ota_crossover_mhz | 43.41 | 70.84 | 48.11 | 52.21 | 59.17 | 42.29 | 43.51 | 72.27 |
| stability.ta_phase_margin_deg | 105.1 | 107.8 | 108.1 | 100.8 | 90.46 | 93.77 | 109.5 | 113.4 |
| stability.ta_crossover_mhz | 8.495 | 14.47 | 15.44 | 21.36 | 31.85 | 25.54 | 5.204 | 9.455 |
| comparator.supply | 1.62 | 1.98 | 1.8 | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| comparator.start_level | 9.886e-05..1.62 | 6.06e-07..1.98 | 1.043e-06..1.8 | 1.043e-06..1.8 | 6.484e-07..1.62 | 4.3e-06..1.62 | 0.0001631..1.98 | 6.06e-07..1.98 |
| comparator.level | 0.0001033..1.62 | 2.181e-06..1.98 | 4.936e-06..1.8 | 4.936e-06..1.8 | 2.971e-06..1.62 | 1.16e-05..1.62 | 0.0001678..1.98 | 2.181e-06..1.98 |
| comparator.strobe_edge | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 |
| comparator.dec_edge | 3.738e-08..3.739e-08 | 3.669e-08..3.673e-08 | 3.736e-08..3.738e-08 | 3.736e-08..3.738e-08 | 3.952e-08..3.96e-08 | 3.841e-08..3.841e-08 | 3.667e-08..3.668e-08 | 3.669e-08..3.673e-08 |
| comparator.dec_plus_2mv | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator.dec_minus_2mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator.delay_ns | 2.288 | 1.624 | 2.276 | 2.276 | 4.494 | 3.308 | 1.577 | 1.624 |
| comparator.offset_mv | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 |
| dac.at_mid | 0.0006589 | 0.00066 | 0.0002587 | 0.0006398 | 0.0005699 | 0.0006167 | 0.0002922 | 0.0002761 |
| dac.at_up | 0.001378 | 0.001349 | 0.001319 | 0.001326 | 0.001193 | 0.001303 | 0.00145 | 0.001341 |
| dac.at_half | 0.001003 | 0.0009892 | 0.000765 | 0.0009682 | 0.0008684 | 0.0009449 | 0.0008449 | 0.0007849 |
| dac.dac_step_mv | 0.7195 | 0.6886 | 1.061 | 0.6867 | 0.6233 | 0.6863 | 1.158 | 1.065 |
| dac.half_ratio | -0.5217 | -0.5218 | -0.5227 | -0.5218 | -0.5211 | -0.5218 | -0.5227 | -0.5223 |
| noise.nf_db | 5.485 | 3.88 | 4.628 | 4.844 | 4.577 | 5.387 | 4.848 | 3.655 |
| noise.noise_source_fraction | 0.2828 | 0.4092 | 0.3445 | 0.3278 | 0.3485 | 0.2893 | 0.3275 | 0.4311 |

## Locked corners, for comparison

Made the same way from the runs in build/reference at commit e529dcb (schematic).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dac_sign | dac.dac_step_mv | >= 0.2 mV | 0.865 | 0.9601 | 1.054 | 0.7482 |
| half_sign | dac.half_ratio | >= -0.7 and <= -0.3 | -0.5249 | -0.5228 | -0.527 | -0.5226 |
| comparator_plus | comparator.dec_plus_2mv | >= 1 | 1 | 1 | 1 | 1 |
| comparator_minus | comparator.dec_minus_2mv | <= 0 | 0 | 0 | 0 | 0 |
| mute_attenuation | transconductor.mute_attenuation_db | >= 60 dB | 79.35 | 80.48 | 70.13 | 76.71 |
| ta_supply_ripple | transconductor.ripple_out_mv | <= 20 mV | 4.297 | 6.689 | 7.324 | 1.379 |
| noise_figure | noise.nf_db | <= 10 dB (stretch) | 4.724 | 4.362 | 5.173 | 5.067 |
| ota_stability | stability.ota_phase_margin_deg | >= 60 deg | 80.37 | 87.56 | 84.09 | 73.24 |
| ta_stability | stability.ta_phase_margin_deg | >= 60 deg | 104.9 | 95.78 | 100.4 | 105.9 |
| (no row) | op.saturation_margin_v | > 0 V (saturated) | **-0.107 bias_mptc triode** | 0.081 bias_mpt | **-0.022 bias_mptc triode** | **-0.541 bias_mptc triode** |
| (no row) | op.ta_margin_v | > 0 V (saturated) | 0.114 ta_mpc | 0.089 ta_mp | 0.055 ta_mpc | 0.017 ta_mpc |
| (no row) | op.bias_margin_v | > 0 V (saturated) | **-0.107 bias_mptc triode** | 0.081 bias_mpt | **-0.022 bias_mptc triode** | **-0.541 bias_mptc triode** |
| (no row) | op.ota_margin_v | > 0 V (saturated) | 0.214 ota_drive | 0.234 ota_drive | 0.198 ota_drive | 0.195 ota_drive |
