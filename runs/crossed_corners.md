# Crossed corners

The locked corners pair slow transistors with the low supply and high passives, and fast transistors with the high supply and low passives. Here the short benches of each block run at the crossings between them that the specification's ranges allow (1.62 to 1.98 V, -40 to 85 C, tt, ss or ff transistors, resistors and capacitors high or low together). The core's own bench runs on the extracted core, every other bench on the schematic. No whole-chain bench (conversion, supply, startup) was run here.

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

`make crossed` at commit 6f5c272 writes build/crossed.toml (signoff/seltap.toml with these corners added) and build/crossed_core.toml (signoff/core.toml with them), runs the transconductor, op, stability, comparator, dac and noise benches and the core bench at every crossed corner with `signoff sim CONFIG BENCH --corner CORNER --samples 0`, two at a time, and collects their figures with tools/crossed_corners.py. The 56 runs took 12.1 CPU-minutes. The comparator ran without mismatch, so its sigma row is not judged here.

Row `saturation_margin` runs the op bench at 1.62, 1.8 and 1.98 V at every corner, so the op figures of each crossed corner cover all three supplies, and corners that differ only in supply or passives read alike. The op lines without a row are computed by tools/crossed_corners.py from the printed margins, over the TA, the bias block and every device of the OTA (diodes included, switches and the comparator's latch left out), and mark only a device in triode.

## Results

Every row holds at every crossed corner except `saturation_margin`, which also fails at the locked corners: the bias replica's cascode is in triode (down to -541 mV at ff with 1.98 V), as `runs/saturation_margin.md` explains, and it stays on the pending list with its three attempts. The TA's PMOS cascode keeps 36 mV at ff, 85 C with 1.62 V, the smallest of any TA device.

The DAC's precharge step is smallest at ss_passives_low_cold, 0.562 mV per code against 0.748 mV at ff_hot, so the trim range there is about +-17.7 mV. The offset before trim still fits it, because the dump offset's transfer factor is small at the ss corners (1.6 at ss_cold on the extracted chain, `runs/history.md`): row `ota_offset`'s 1.40 mV would allow 2.2 mV there. The OTA's phase margin is lowest at ff_passives_high_cold (71.6 deg) and the dump OTA's at ff_lowv_hot (76.6 deg). The core's history pole stays between 2.74 and 2.77 MHz (row `history_pole` of signoff/core.toml, 2.51 to 2.90 MHz).

## What the first run found

The first `make crossed`, at commit e529dcb with the cells of the first circuit, found the TA's PMOS cascode in triode at ff_lowv_hot (-3.9 mV, 17 mV at ff_hot) and the vcasn source at 16 mV at ss_passives_low_hot as at ss_hot. Both were mended in the cells (Design failures, "TA cascode and vcasn source at the edge of saturation"): 36 mV and 89 mV in the run above.

## Every figure

Made by tools/crossed_corners.py from the runs of `make crossed` at commit 6f5c272. A figure printed more than once (the comparator's trials, the op bench at three supplies) is given as its range. A value that misses its row, and a device in triode, is set in bold.

| Row | Figure | Limit | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| dac_sign | dac.dac_step_mv | >= 0.2 mV | 0.648 | 0.6221 | 0.9774 | 0.6194 | 0.562 | 0.6173 | 1.067 | 0.9832 |
| half_sign | dac.half_ratio | >= -0.7 and <= -0.3 | -0.5212 | -0.5203 | -0.5216 | -0.5208 | -0.5202 | -0.5221 | -0.5219 | -0.5202 |
| comparator_plus | comparator.dec_plus_2mv | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_minus | comparator.dec_minus_2mv | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mute_attenuation | transconductor.mute_attenuation_db | >= 60 dB | 74.85 | 87.83 | 79.31 | 79.18 | 80.26 | 69.97 | 76.73 | 87.96 |
| ta_supply_ripple | transconductor.ripple_out_mv | <= 20 mV | 2.238 | 2.029 | 6.563 | 2.679 | 3.008 | 3.161 | 5.146 | 5.278 |
| dump_stability | stability.dump_phase_margin_deg | >= 60 deg | 76.63 | 82.47 | 94.48 | 80.87 | 82.35 | 77.45 | 90.17 | 90.14 |
| saturation_margin | op.saturated_margin_mv | >= 50 mV | **-540.6..-284.1 missed** | **-171..125.4 missed** | **-259.3..55.17 missed** | **-259.3..55.17 missed** | 80.86..109.1 | **-320.5..-21.71 missed** | **-540.6..-284.1 missed** | **-171..125.4 missed** |
| noise_figure | noise.nf_db | <= 10 dB (stretch) | 5.746 | 4.01 | 4.703 | 4.951 | 4.62 | 5.486 | 5.041 | 3.736 |
| ota_stability | stability.ota_phase_margin_deg | >= 60 deg | 74.29 | 74.73 | 85.73 | 74.95 | 73.86 | 72.47 | 86.53 | 71.57 |
| ta_stability | stability.ta_phase_margin_deg | >= 60 deg | 104.3 | 107.2 | 109.8 | 102.4 | 93.1 | 95.3 | 108.7 | 112.6 |
| (no row) | op.saturation_margin_v | > 0 V (saturated) | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** | **-0.259 bias_mptc triode** | **-0.259 bias_mptc triode** | 0.081 bias_mpt | **-0.320 bias_mptc triode** | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** |
| (no row) | op.ta_margin_v | > 0 V (saturated) | 0.036 ta_mpc | 0.143 ta_mn | 0.134 ta_mn | 0.134 ta_mn | 0.092 ta_mp | 0.098 ta_mpc | 0.036 ta_mpc | 0.143 ta_mn |
| (no row) | op.bias_margin_v | > 0 V (saturated) | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** | **-0.259 bias_mptc triode** | **-0.259 bias_mptc triode** | 0.081 bias_mpt | **-0.320 bias_mptc triode** | **-0.541 bias_mptc triode** | **-0.171 bias_mptc triode** |
| (no row) | op.ota_margin_v | > 0 V (saturated) | 0.195 ota_drive | 0.125 ota_tail | 0.212 ota_drive | 0.212 ota_drive | 0.095 ota_tail | 0.194 ota_drive | 0.195 ota_drive | 0.125 ota_tail |

| Figure | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|
| transconductor.gm_eff_ms | 17.84 | 25.32 | 22.71 | 21.39 | 23.85 | 20.15 | 22.26 | 26.89 |
| transconductor.mute_attenuation_db | 74.85 | 87.83 | 79.31 | 79.18 | 80.26 | 69.97 | 76.73 | 87.96 |
| transconductor.g_out_us | 744 | 796.9 | 463 | 480.7 | 389.2 | 387.2 | 870 | 777.9 |
| transconductor.c_out_ff | 90.61 | 79.6 | 82.99 | 79.33 | 74.44 | 85.5 | 92.33 | 81.87 |
| transconductor.gt_us | 186 | 199.2 | 115.8 | 120.2 | 97.29 | 96.8 | 217.5 | 194.5 |
| transconductor.rejection_db | 13 | 13.86 | 3.659 | 11.44 | 10.43 | 10 | 5.771 | 5.551 |
| transconductor.ripple_out_mv | 2.238 | 2.029 | 6.563 | 2.679 | 3.008 | 3.161 | 5.146 | 5.278 |
| transconductor.supply_ripple_mv | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| transconductor.offset_mv | 682.5 | 753.1 | 732.9 | 732.9 | 804.4 | 718.9 | 708.3 | 753.1 |
| op.ota_ref_p_vmargin | 0.7287..1.08 | 0.72..1.071 | 0.7074..1.059 | 0.7074..1.059 | 0.6847..1.036 | 0.6916..1.043 | 0.7287..1.08 | 0.72..1.071 |
| op.ota_ref_n_vmargin | 0.5282..0.5296 | 0.6273..0.629 | 0.5877..0.5892 | 0.5877..0.5892 | 0.6593..0.661 | 0.5599..0.5613 | 0.5282..0.5296 | 0.6273..0.629 |
| op.ota_sink_vmargin | 0.4488..0.7982 | 0.3151..0.6653 | 0.3736..0.7234 | 0.3736..0.7234 | 0.2907..0.6409 | 0.4235..0.773 | 0.4488..0.7982 | 0.3151..0.6653 |
| op.ota_diode_vmargin | 0.8756..0.8783 | 1.095..1.097 | 0.9889..0.9914 | 0.9889..0.9914 | 1.118..1.12 | 0.8995..0.9021 | 0.8756..0.8783 | 1.095..1.097 |
| op.ota_tail_vmargin | 0.3236..0.6723 | 0.1254..0.4742 | 0.2156..0.5644 | 0.2156..0.5644 | 0.09519..0.4439 | 0.2911..0.6399 | 0.3236..0.6723 | 0.1254..0.4742 |
| op.ota_inp_vmargin | 0.4359..0.4375 | 0.6274..0.6294 | 0.5269..0.5286 | 0.5269..0.5286 | 0.6262..0.6282 | 0.4365..0.4381 | 0.4359..0.4375 | 0.6274..0.6294 |
| op.ota_inn_vmargin | 0.4539..0.4569 | 0.6472..0.6508 | 0.5462..0.5492 | 0.5462..0.5492 | 0.6483..0.652 | 0.4572..0.4601 | 0.4539..0.4569 | 0.6472..0.6508 |
| op.ota_load_d_vmargin | 0.4812..0.4832 | 0.5903..0.5929 | 0.5446..0.5468 | 0.5446..0.5468 | 0.6196..0.6223 | 0.5106..0.5126 | 0.4812..0.4832 | 0.5903..0.5929 |
| op.ota_load_vmargin | 0.5005..0.5012 | 0.6117..0.6127 | 0.5652..0.566 | 0.5652..0.566 | 0.6433..0.6443 | 0.5325..0.5331 | 0.5005..0.5012 | 0.6117..0.6127 |
| op.ota_drive_vmargin | 0.1953..0.1985 | 0.232..0.2347 | 0.2121..0.215 | 0.2121..0.215 | 0.2312..0.2339 | 0.1944..0.1976 | 0.1953..0.1985 | 0.232..0.2347 |
| op.ota_source_vmargin | 1.181..1.536 | 1.216..1.571 | 1.197..1.552 | 1.197..1.552 | 1.216..1.571 | 1.181..1.536 | 1.181..1.536 | 1.216..1.571 |
| op.ota_ref_p_ua | 10.8..11.4 | 10.49..11.23 | 10.51..11.14 | 10.51..11.14 | 10.21..10.92 | 10.51..11.09 | 10.8..11.4 | 10.49..11.23 |
| op.ota_sink_ua | 10.73..11.64 | 10.13..11.27 | 10.29..11.26 | 10.29..11.26 | 9.799..10.9 | 10.39..11.26 | 10.73..11.64 | 10.13..11.27 |
| op.ota_tail_ua | 52.39..57.73 | 48.19..55.03 | 49.79..55.54 | 49.79..55.54 | 46.55..53.33 | 50.77..55.91 | 52.39..57.73 | 48.19..55.03 |
| op.ota_inp_ua | 26.22..28.88 | 24.12..27.54 | 24.92..27.79 | 24.92..27.79 | 23.3..26.69 | 25.41..27.98 | 26.22..28.88 | 24.12..27.54 |
| op.ota_inn_ua | 26.18..28.84 | 24.07..27.49 | 24.87..27.75 | 24.87..27.75 | 23.25..26.63 | 25.36..27.93 | 26.18..28.84 | 24.07..27.49 |
| op.ota_source_ua | 108..118.1 | 101.5..113.8 | 103.5..114.1 | 103.5..114.1 | 98.42..110.4 | 104.8..114.4 | 108..118.1 | 101.5..113.8 |
| op.ota_supply_ua | 181.9..198.8 | 170.3..191.4 | 174..192.1 | 174..192.1 | 165..185.5 | 176.5..192.7 | 181.9..198.8 | 170.3..191.4 |
| op.comparator_strobe_p_vmargin | -0.7783..-0.621 | -0.6352..-0.4585 | -0.7636..-0.5727 | -0.7636..-0.5727 | -0.6949..-0.4813 | -0.8522..-0.6537 | -0.7783..-0.621 | -0.6352..-0.4585 |
| op.comparator_strobe_n_vmargin | 1.568..1.928 | 1.587..1.947 | 1.577..1.937 | 1.577..1.937 | 1.587..1.947 | 1.569..1.929 | 1.568..1.928 | 1.587..1.947 |
| op.comparator_tail_vmargin | 1.053..1.384 | 0.9794..1.295 | 1.066..1.395 | 1.066..1.395 | 1.049..1.337 | 1.148..1.484 | 1.053..1.384 | 0.9794..1.295 |
| op.comparator_inp_vmargin | 0.4613..0.4897 | 0.572..0.6161 | 0.4655..0.4961 | 0.4655..0.4961 | 0.5015..0.5731 | 0.3658..0.3892 | 0.4613..0.4897 | 0.572..0.6161 |
| op.comparator_inn_vmargin | 0.4613..0.4897 | 0.572..0.6161 | 0.4655..0.4961 | 0.4655..0.4961 | 0.5015..0.5731 | 0.3658..0.3892 | 0.4613..0.4897 | 0.572..0.6161 |
| op.comparator_cross_pos_vmargin | -0.05851..-0.05789 | -0.03847..-0.03803 | -0.05007..-0.04949 | -0.05007..-0.04949 | -0.03954..-0.03905 | -0.06035..-0.05963 | -0.05851..-0.05789 | -0.03847..-0.03803 |
| op.comparator_cross_neg_vmargin | -0.05851..-0.05789 | -0.03847..-0.03803 | -0.05007..-0.04949 | -0.05007..-0.04949 | -0.03954..-0.03905 | -0.06035..-0.05963 | -0.05851..-0.05789 | -0.03847..-0.03803 |
| op.comparator_latch_pos_vmargin | -0.04817..-0.04817 | -0.03122..-0.03122 | -0.04028..-0.04028 | -0.04028..-0.04028 | -0.0312..-0.0312 | -0.04811..-0.04811 | -0.04817..-0.04817 | -0.03122..-0.03122 |
| op.comparator_latch_neg_vmargin | -0.04817..-0.04817 | -0.03122..-0.03122 | -0.04028..-0.04028 | -0.04028..-0.04028 | -0.0312..-0.0312 | -0.04811..-0.04811 | -0.04817..-0.04817 | -0.03122..-0.03122 |
| op.comparator_reset_dp_vmargin | -0.4405..-0.3674 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4405..-0.3674 | -0.2928..-0.2462 |
| op.comparator_reset_dn_vmargin | -0.4405..-0.3674 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4405..-0.3674 | -0.2928..-0.2462 |
| op.comparator_reset_pos_vmargin | -0.4405..-0.3674 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4405..-0.3674 | -0.2928..-0.2462 |
| op.comparator_reset_neg_vmargin | -0.4405..-0.3674 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4405..-0.3674 | -0.2928..-0.2462 |
| op.comparator_buf_pos_p_vmargin | -0.851..-0.6884 | -0.6763..-0.5011 | -0.834..-0.6326 | -0.834..-0.6326 | -0.7433..-0.5199 | -0.9233..-0.7121 | -0.851..-0.6884 | -0.6763..-0.5011 |
| op.comparator_buf_pos_n_vmargin | 1.568..1.928 | 1.586..1.946 | 1.577..1.937 | 1.577..1.937 | 1.586..1.946 | 1.568..1.928 | 1.568..1.928 | 1.586..1.946 |
| op.comparator_buf_neg_p_vmargin | -0.851..-0.6884 | -0.6763..-0.5011 | -0.834..-0.6326 | -0.834..-0.6326 | -0.7433..-0.5199 | -0.9233..-0.7121 | -0.851..-0.6884 | -0.6763..-0.5011 |
| op.comparator_buf_neg_n_vmargin | 1.568..1.928 | 1.586..1.946 | 1.577..1.937 | 1.577..1.937 | 1.586..1.946 | 1.568..1.928 | 1.568..1.928 | 1.586..1.946 |
| op.comparator_dec_pa_vmargin | 1.561..1.917 | 1.585..1.945 | 1.575..1.935 | 1.575..1.935 | 1.586..1.946 | 1.568..1.928 | 1.561..1.917 | 1.585..1.945 |
| op.comparator_dec_pb_vmargin | 1.561..1.917 | 1.585..1.945 | 1.575..1.935 | 1.575..1.935 | 1.586..1.946 | 1.568..1.928 | 1.561..1.917 | 1.585..1.945 |
| op.comparator_dec_na_vmargin | -0.4404..-0.3673 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4404..-0.3673 | -0.2928..-0.2462 |
| op.comparator_dec_nb_vmargin | -0.4404..-0.3673 | -0.2928..-0.2462 | -0.3958..-0.3282 | -0.3958..-0.3282 | -0.334..-0.2756 | -0.4867..-0.3976 | -0.4404..-0.3673 | -0.2928..-0.2462 |
| op.comparator_decb_pa_vmargin | -0.0541..-0.0541 | -0.03511..-0.03511 | -0.04441..-0.04441 | -0.04441..-0.04441 | -0.03384..-0.03384 | -0.0519..-0.0519 | -0.0541..-0.0541 | -0.03511..-0.03511 |
| op.comparator_decb_pb_vmargin | -0.8509..-0.6884 | -0.6763..-0.5011 | -0.834..-0.6326 | -0.834..-0.6326 | -0.7433..-0.5199 | -0.9233..-0.7121 | -0.8509..-0.6884 | -0.6763..-0.5011 |
| op.comparator_decb_na_vmargin | 0.2294..0.2614 | 0.3747..0.4018 | 0.3123..0.343 | 0.3123..0.343 | 0.4847..0.5162 | 0.2799..0.3125 | 0.2294..0.2612 | 0.3747..0.4018 |
| op.comparator_decb_nb_vmargin | 1.286..1.614 | 1.177..1.51 | 1.219..1.548 | 1.219..1.548 | 1.066..1.394 | 1.233..1.56 | 1.286..1.614 | 1.177..1.51 |
| op.comparator_supply_ua | 0.0768..0.1534 | 5.849e-05..0.0001635 | 0.0005175..0.001145 | 0.0005175..0.001145 | 1.999e-05..2.944e-05 | 0.002225..0.003815 | 0.0768..0.1534 | 5.849e-05..0.0001635 |
| op.bias_mn0_vmargin | 0.545..0.545 | 0.6447 | 0.6055 | 0.6055 | 0.6775 | 0.5775 | 0.545..0.545 | 0.6447 |
| op.bias_mn0_ua | 20..20 | 20 | 20 | 20 | 20 | 20 | 20..20 | 20 |
| op.bias_mn1_vmargin | 0.3776..0.7346 | 0.2524..0.6091 | 0.2976..0.6543 | 0.2976..0.6543 | 0.2156..0.5721 | 0.3356..0.6924 | 0.3776..0.7346 | 0.2524..0.6091 |
| op.bias_mn1_ua | 19.72..20.26 | 19.21..19.94 | 19.45..20.07 | 19.45..20.07 | 19.06..19.83 | 19.6..20.15 | 19.72..20.26 | 19.21..19.94 |
| op.bias_mp0_vmargin | 0.845..0.8457 | 1.073..1.073 | 0.9671..0.9678 | 0.9671..0.9678 | 1.104..1.105 | 0.8784..0.8792 | 0.845..0.8457 | 1.073..1.073 |
| op.bias_mp0_ua | 19.72..20.26 | 19.21..19.94 | 19.45..20.07 | 19.45..20.07 | 19.05..19.82 | 19.6..20.15 | 19.72..20.26 | 19.21..19.94 |
| op.bias_mn2_vmargin | 0.7246..1.098 | 0.5141..0.9156 | 0.5482..0.9328 | 0.5482..0.9328 | 0.3776..0.7638 | 0.5663..0.9423 | 0.7246..1.098 | 0.5141..0.9156 |
| op.bias_mn2_ua | 20.24..20.67 | 19.78..20.41 | 19.91..20.43 | 19.91..20.43 | 19.47..20.13 | 19.98..20.45 | 20.24..20.67 | 19.78..20.41 |
| op.bias_mpt_vmargin | 0.231..0.3141 | 0.2612..0.4992 | 0.21..0.4175 | 0.21..0.4175 | 0.08086..0.3647 | 0.1529..0.3372 | 0.231..0.3141 | 0.2612..0.4992 |
| op.bias_mpt_ua | 20.24..20.67 | 19.78..20.41 | 19.91..20.43 | 19.91..20.43 | 19.47..20.13 | 19.98..20.45 | 20.24..20.67 | 19.78..20.41 |
| op.bias_mptc_vmargin | -0.5406..-0.2841 | -0.171..0.1663 | -0.2593..0.05517 | -0.2593..0.05517 | 0.09523..0.4304 | -0.3205..-0.02171 | -0.5406..-0.2841 | -0.171..0.1663 |
| op.bias_mptc_ua | 20.24..20.67 | 19.78..20.41 | 19.91..20.43 | 19.91..20.43 | 19.47..20.13 | 19.98..20.45 | 20.24..20.67 | 19.78..20.41 |
| op.bias_mpc1_vmargin | 0.1976..0.5263 | 0.3303..0.6643 | 0.2104..0.5406 | 0.2104..0.5406 | 0.2422..0.5736 | 0.08923..0.4111 | 0.1976..0.5263 | 0.3303..0.6643 |
| op.bias_mpc1_ua | 18.38..19.68 | 17.79..19.22 | 17.99..19.35 | 17.99..19.35 | 17.49..18.96 | 17.9..19.36 | 18.38..19.68 | 17.79..19.22 |
| op.bias_mnc1_vmargin | 0.6788..0.6893 | 0.7526..0.7614 | 0.718..0.7266 | 0.718..0.7266 | 0.7783..0.7862 | 0.6912..0.7013 | 0.6788..0.6893 | 0.7526..0.7614 |
| op.bias_mnc1_ua | 18.38..19.68 | 17.79..19.22 | 17.99..19.35 | 17.99..19.35 | 17.49..18.96 | 17.9..19.36 | 18.38..19.68 | 17.79..19.22 |
| op.bias_mpcm_vmargin | 1.161..1.504 | 1.223..1.564 | 1.111..1.449 | 1.189..1.532 | 1.223..1.563 | 1.161..1.503 | 1.078..1.418 | 1.148..1.483 |
| op.bias_mpcm_ua | 397.2..417.3 | 380.7..405.5 | 387.9..409.5 | 390.1..411.7 | 380.6..405.2 | 396.7..416.3 | 394.9..415 | 378.4..403.2 |
| op.bias_mpst_vmargin | 1.28..1.63 | 1.333..1.681 | 1.261..1.608 | 1.305..1.655 | 1.336..1.683 | 1.282..1.631 | 1.233..1.58 | 1.291..1.636 |
| op.bias_mpst_ua | 20.36..21.37 | 19.61..20.87 | 19.86..20.95 | 19.92..21.01 | 19.37..20.61 | 20.13..21.11 | 20.3..21.31 | 19.54..20.8 |
| op.ta_mn_vmargin | 0.09324..0.1327 | 0.1427..0.1509 | 0.1345..0.1422 | 0.1345..0.1422 | 0.1032..0.1122 | 0.1728..0.179 | 0.09324..0.1327 | 0.1427..0.1509 |
| op.ta_mn_ua | 1549..2053 | 1248..1537 | 1378..1609 | 1378..1609 | 1389..1492 | 1436..1613 | 1549..2053 | 1248..1537 |
| op.ta_mnc_vmargin | 0.2507..0.2832 | 0.4358..0.4438 | 0.3326..0.3383 | 0.3326..0.3383 | 0.47..0.4816 | 0.2186..0.2278 | 0.2507..0.2832 | 0.4358..0.4438 |
| op.ta_mnc_ua | 1549..2053 | 1248..1537 | 1378..1609 | 1378..1609 | 1389..1492 | 1436..1613 | 1549..2053 | 1248..1537 |
| op.ta_mp_vmargin | 0.2762..0.5087 | 0.24..0.5273 | 0.2088..0.4959 | 0.2088..0.4959 | 0.09209..0.4044 | 0.1801..0.4687 | 0.2762..0.5087 | 0.24..0.5273 |
| op.ta_mp_ua | 1549..2053 | 1248..1537 | 1378..1609 | 1378..1609 | 1389..1492 | 1436..1613 | 1549..2053 | 1248..1537 |
| op.ta_mpc_vmargin | 0.03597..0.05928 | 0.1972..0.2112 | 0.1386..0.1629 | 0.1386..0.1629 | 0.2307..0.26 | 0.09839..0.1338 | 0.03597..0.05928 | 0.1972..0.2112 |
| op.ta_mpc_ua | 1549..2053 | 1248..1537 | 1378..1609 | 1378..1609 | 1389..1492 | 1436..1613 | 1549..2053 | 1248..1537 |
| op.saturated_margin_mv | -540.6..-284.1 | -171..125.4 | -259.3..55.17 | -259.3..55.17 | 80.86..109.1 | -320.5..-21.71 | -540.6..-284.1 | -171..125.4 |
| stability.ota_current_ua | 181.9 | 191.4 | 183.6 | 183.6 | 165 | 176.5 | 198.8 | 191.4 |
| stability.ota_offset_mv | 0.2864 | 0.233 | 0.2556 | 0.2556 | 0.2652 | 0.3061 | 0.2665 | 0.233 |
| stability.ota_comparator_cap_1mhz | 9.033e-13 | 9.297e-13 | 9.144e-13 | 9.144e-13 | 8.871e-13 | 8.906e-13 | 9.247e-13 | 9.297e-13 |
| stability.comparator_input_ff | 903.3 | 929.7 | 914.4 | 914.4 | 887.1 | 890.6 | 924.7 | 929.7 |
| stability.ota_crossover | 4.169e+07 | 7.336e+07 | 5.933e+07 | 4.979e+07 | 5.59e+07 | 3.929e+07 | 5.572e+07 | 1e+08 |
| stability.ota_crossover_phase | -105.7 | -105.3 | -94.27 | -105.1 | -106.1 | -107.5 | -93.48 | -108.4 |
| stability.ota_dc_loop_gain_db | 68.39 | 71.94 | 70.54 | 70.56 | 72.83 | 69.25 | 68.31 | 71.92 |
| stability.ota_ugb_mhz | 41.69 | 73.36 | 59.33 | 49.79 | 55.9 | 39.29 | 55.72 | 100 |
| stability.ota_supply_gain | 0.00185 | 0.001403 | 0.001602 | 0.001587 | 0.002636 | 0.001901 | 0.001382 | 0.001412 |
| stability.ota_psrr_1mhz_db | 54.66 | 57.06 | 55.91 | 55.99 | 51.58 | 54.42 | 57.19 | 57 |
| stability.ta_dc_loop_gain_db | 27.56 | 30.44 | 34.18 | 34.18 | 38.2 | 37.28 | 27.31 | 30.44 |
| stability.dump_dc_loop_gain_db | 70.42 | 74.32 | 72.72 | 72.74 | 75.18 | 71.28 | 70.34 | 74.3 |
| stability.ota_phase_margin_deg | 74.29 | 74.73 | 85.73 | 74.95 | 73.86 | 72.47 | 86.53 | 71.57 |
| stability.ota_crossover_mhz | 41.69 | 73.33 | 59.3 | 49.78 | 55.87 | 39.27 | 55.7 | 100 |
| stability.ta_phase_margin_deg | 104.3 | 107.2 | 109.8 | 102.4 | 93.1 | 95.3 | 108.7 | 112.6 |
| stability.ta_crossover_mhz | 8.407 | 12.9 | 14.92 | 20.2 | 31.71 | 26.05 | 5.211 | 8.567 |
| stability.dump_phase_margin_deg | 76.63 | 82.47 | 94.48 | 80.87 | 82.35 | 77.45 | 90.17 | 90.14 |
| stability.dump_crossover_mhz | 38.31 | 64.96 | 46.23 | 44.89 | 50.24 | 35.52 | 43.1 | 77.76 |
| comparator.supply | 1.62 | 1.98 | 1.8 | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| comparator.start_level | 9.886e-05..1.62 | 6.06e-07..1.98 | 1.043e-06..1.8 | 1.043e-06..1.8 | 6.484e-07..1.62 | 4.3e-06..1.62 | 0.0001631..1.98 | 6.06e-07..1.98 |
| comparator.level | 0.0001033..1.62 | 2.181e-06..1.98 | 4.936e-06..1.8 | 4.936e-06..1.8 | 2.971e-06..1.62 | 1.16e-05..1.62 | 0.0001678..1.98 | 2.181e-06..1.98 |
| comparator.strobe_edge | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 |
| comparator.dec_edge | 3.738e-08..3.739e-08 | 3.669e-08..3.673e-08 | 3.736e-08..3.738e-08 | 3.736e-08..3.738e-08 | 3.952e-08..3.96e-08 | 3.841e-08..3.841e-08 | 3.667e-08..3.668e-08 | 3.669e-08..3.673e-08 |
| comparator.dec_plus_2mv | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator.dec_minus_2mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator.delay_ns | 2.288 | 1.624 | 2.276 | 2.276 | 4.494 | 3.308 | 1.577 | 1.624 |
| comparator.offset_mv | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 |
| dac.at_mid | 0.0006255 | 0.0006257 | 0.000267 | 0.0006093 | 0.0005442 | 0.0005887 | 0.0003 | 0.0002813 |
| dac.at_up | 0.001273 | 0.001248 | 0.001244 | 0.001229 | 0.001106 | 0.001206 | 0.001367 | 0.001265 |
| dac.at_half | 0.0009358 | 0.0009241 | 0.0007346 | 0.0009061 | 0.0008138 | 0.0008837 | 0.0008101 | 0.000753 |
| dac.dac_step_mv | 0.648 | 0.6221 | 0.9774 | 0.6194 | 0.562 | 0.6173 | 1.067 | 0.9832 |
| dac.half_ratio | -0.5212 | -0.5203 | -0.5216 | -0.5208 | -0.5202 | -0.5221 | -0.5219 | -0.5202 |
| noise.nf_db | 5.746 | 4.01 | 4.703 | 4.951 | 4.62 | 5.486 | 5.041 | 3.736 |
| noise.noise_source_fraction | 0.2663 | 0.3972 | 0.3386 | 0.3198 | 0.3451 | 0.2827 | 0.3132 | 0.423 |
| noise.folded_pa2hz | 207.7 | 191.3 | 226.3 | 214 | 191.3 | 250.6 | 274.9 | 201.8 |
| noise.sampling_pa2hz | 0.9782 | 0.6368 | 1.052 | 0.8198 | 0.6368 | 0.9782 | 1.255 | 0.8172 |
| noise.dump_ota_pa2hz | 9.124 | 4.697 | 3.739 | 3.723 | 2.051 | 4.41 | 10.71 | 4.591 |
| noise.output_ota_pa2hz | 1.077 | 0.5399 | 1.366 | 0.8293 | 0.601 | 1.108 | 1.651 | 0.8891 |
| noise.source_pa2hz | 58.28 | 78.31 | 78.73 | 70.16 | 67.15 | 72.68 | 90.37 | 88.04 |
| Row | Figure | Limit | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| history_pole | core.f_h_mhz | >= 2.51 and <= 2.9 MHz | 2.767 | 2.766 | 2.741 | 2.767 | 2.768 | 2.769 | 2.741 | 2.74 |

| Figure | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|
| core.g_h_us | 60.26 | 60.39 | 75.28 | 60.37 | 60.4 | 60.29 | 75.25 | 75.35 |
| core.f_h_mhz | 2.767 | 2.766 | 2.741 | 2.767 | 2.768 | 2.769 | 2.741 | 2.74 |
| core.f_b_mhz | 2.719 | 2.714 | 2.696 | 2.717 | 2.721 | 2.722 | 2.693 | 2.693 |
