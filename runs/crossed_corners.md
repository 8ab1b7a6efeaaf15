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

`make crossed` at commit 449635a writes build/crossed.toml (signoff/seltap.toml with these corners added) and build/crossed_core.toml (signoff/core.toml with them), runs the transconductor, op, stability, comparator, dac and noise benches and the core bench at every crossed corner with `signoff sim CONFIG BENCH --corner CORNER --samples 0`, two at a time, and collects their figures with tools/crossed_corners.py. The 56 runs took 7.7 CPU-minutes. The comparator ran without mismatch, so its sigma row is not judged here.

Row `saturation_margin` runs the op bench at 1.62, 1.8 and 1.98 V at every corner, so the op figures of each crossed corner cover all three supplies, and corners that differ only in supply or passives read alike. The op lines without a row are computed by tools/crossed_corners.py from the printed margins, over the TA, the bias block and every device of the OTA (diodes included, switches and the comparator's latch left out), and mark only a device in triode.

## Results

Every row holds at every crossed corner. The smallest saturation margin is 78.5 mV at ss_passives_low_cold (the sense cascode of the bias block's replica loop), and the TA's PMOS cascode keeps 88 mV at ff with 1.62 V and 85 C. The TA current stays within 1014 to 1051 uA, and the replica loop's phase margin within 95.8 to 99.3 degrees. The mute attenuates an in-band tone by 79.1 dB at ss_passives_low_hot, the weakest crossing.

The DAC's precharge step is smallest at ss_passives_low_cold, 0.567 mV per code, so the trim range there is about +-17.9 mV. The offset before trim still fits it, because the dump offset's transfer factor is small at the ss corners (1.8 at ss_cold on the extracted chain, `runs/history.md`). The OTA's phase margin is lowest at ff_passives_high_cold (65.2 deg) and the dump OTA's at ff_lowv_hot (75.5 deg). The core's history pole stays between 2.81 and 2.82 MHz (row `history_pole` of signoff/core.toml, 2.71 to 3.13 MHz).

## What the first run found

The first `make crossed`, at commit e529dcb with the cells of the first circuit, found the TA's PMOS cascode in triode at ff_lowv_hot (-3.9 mV, 17 mV at ff_hot) and the vcasn source at 16 mV at ss_passives_low_hot as at ss_hot. Both were mended in the cells (Design failures, "TA cascode and vcasn source at the edge of saturation"): 36 mV and 89 mV in the run above.

## Every figure

Made by tools/crossed_corners.py from the runs of `make crossed` at commit 449635a. A figure printed more than once (the comparator's trials, the op bench at three supplies) is given as its range.

| Row | Figure | Limit | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| dac_sign | dac.dac_step_mv | >= 0.2 mV | 0.6545 | 0.6291 | 0.9853 | 0.6253 | 0.5668 | 0.6214 | 1.077 | 0.9916 |
| half_sign | dac.half_ratio | >= -0.7 and <= -0.3 | -0.5258 | -0.5251 | -0.5259 | -0.5262 | -0.5261 | -0.5295 | -0.5255 | -0.5243 |
| comparator_plus | comparator.dec_plus_2mv | >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_minus | comparator.dec_minus_2mv | <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mute_attenuation | transconductor.mute_attenuation_db | >= 60 dB | 84.08 | 97.28 | 88.63 | 88.49 | 89.57 | 79.12 | 86.03 | 97.42 |
| ta_supply_ripple | transconductor.ripple_out_mv | <= 20 mV | 4.469 | 4.129 | 7.774 | 3.765 | 3.49 | 3.691 | 8.819 | 8.408 |
| dump_stability | stability.dump_phase_margin_deg | >= 60 deg | 75.47 | 82.39 | 92.98 | 80.2 | 81.17 | 75.97 | 91.35 | 83.07 |
| saturation_margin | op.saturated_margin_mv | >= 50 mV | 82.89..120.1 | 121.1..206.1 | 112..197.9 | 112..197.9 | 78.53..200.1 | 88.9..136 | 82.89..120.1 | 121.1..206.1 |
| ta_current | op.ta_mp_ua | >= 880 and <= 1190 uA | 1020..1031 | 1014..1040 | 1034..1035 | 1034..1035 | 1037..1048 | 1042..1051 | 1020..1031 | 1014..1040 |
| replica_stability | stability.replica_phase_margin_deg | >= 60 deg | 96.41 | 97.3 | 98.12 | 96.32 | 96.5 | 95.8 | 98.13 | 99.26 |
| noise_figure | noise.nf_db | <= 10 dB (stretch) | 6.325 | 4.722 | 5.272 | 5.517 | 5.098 | 6.125 | 5.974 | 4.458 |
| ota_stability | stability.ota_phase_margin_deg | >= 60 deg | 67.92 | 68 | 76.7 | 68.34 | 67.11 | 65.84 | 77.57 | 65.23 |
| ta_stability | stability.ta_phase_margin_deg | >= 60 deg | 99.27 | 100.2 | 94.57 | 88.78 | 80.41 | 81.77 | 106.2 | 107.7 |
| (no row) | op.saturation_margin_v | > 0 V (saturated) | 0.083 bias_mptc | 0.121 bias_mnsc | 0.112 bias_mnsc | 0.112 bias_mnsc | 0.079 bias_mnsc | 0.089 bias_mnsc | 0.083 bias_mptc | 0.121 bias_mnsc |
| (no row) | op.ta_margin_v | > 0 V (saturated) | 0.088 ta_mpc | 0.185 ta_mn | 0.157 ta_mpc | 0.157 ta_mpc | 0.101 ta_mp | 0.095 ta_mpc | 0.088 ta_mpc | 0.185 ta_mn |
| (no row) | op.bias_margin_v | > 0 V (saturated) | 0.083 bias_mptc | 0.121 bias_mnsc | 0.112 bias_mnsc | 0.112 bias_mnsc | 0.079 bias_mnsc | 0.089 bias_mnsc | 0.083 bias_mptc | 0.121 bias_mnsc |
| (no row) | op.ota_margin_v | > 0 V (saturated) | 0.196 ota_drive | 0.125 ota_tail | 0.212 ota_drive | 0.212 ota_drive | 0.095 ota_tail | 0.195 ota_drive | 0.196 ota_drive | 0.125 ota_tail |

| Figure | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|
| transconductor.gm_eff_ms | 14.49 | 18.4 | 18.73 | 17.6 | 20.56 | 16.48 | 15.46 | 19.56 |
| transconductor.mute_attenuation_db | 84.08 | 97.28 | 88.63 | 88.49 | 89.57 | 79.12 | 86.03 | 97.42 |
| transconductor.g_out_us | 446.3 | 489.7 | 308.3 | 326.7 | 287.8 | 280.8 | 425.8 | 469.8 |
| transconductor.c_out_ff | 115.1 | 104 | 115.2 | 111.2 | 109 | 121.3 | 117.4 | 107 |
| transconductor.gt_us | 111.6 | 122.4 | 77.07 | 81.68 | 71.96 | 70.19 | 106.4 | 117.4 |
| transconductor.rejection_db | 6.996 | 7.683 | 2.187 | 8.484 | 9.143 | 8.656 | 1.091 | 1.506 |
| transconductor.ripple_out_mv | 4.469 | 4.129 | 7.774 | 3.765 | 3.49 | 3.691 | 8.819 | 8.408 |
| transconductor.supply_ripple_mv | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| transconductor.offset_mv | 632 | 710 | 703.1 | 703.1 | 783.8 | 700.4 | 628.3 | 709.9 |
| op.ota_ref_p_vmargin | 0.7287..1.08 | 0.72..1.071 | 0.7074..1.059 | 0.7074..1.059 | 0.6847..1.036 | 0.6916..1.043 | 0.7287..1.08 | 0.72..1.071 |
| op.ota_ref_n_vmargin | 0.5282..0.5296 | 0.6273..0.629 | 0.5877..0.5892 | 0.5877..0.5892 | 0.6593..0.661 | 0.5599..0.5613 | 0.5282..0.5296 | 0.6273..0.629 |
| op.ota_sink_vmargin | 0.4488..0.7982 | 0.3151..0.6653 | 0.3736..0.7234 | 0.3736..0.7234 | 0.2907..0.6409 | 0.4235..0.773 | 0.4488..0.7982 | 0.3151..0.6653 |
| op.ota_diode_vmargin | 0.8756..0.8783 | 1.095..1.097 | 0.9889..0.9914 | 0.9889..0.9914 | 1.118..1.12 | 0.8995..0.9021 | 0.8756..0.8783 | 1.095..1.097 |
| op.ota_tail_vmargin | 0.3236..0.6724 | 0.1254..0.4742 | 0.2156..0.5644 | 0.2156..0.5644 | 0.09516..0.4438 | 0.2911..0.6399 | 0.3236..0.6724 | 0.1254..0.4742 |
| op.ota_inp_vmargin | 0.438..0.4396 | 0.6254..0.6274 | 0.5267..0.5284 | 0.5267..0.5284 | 0.6232..0.6252 | 0.4376..0.4392 | 0.438..0.4396 | 0.6254..0.6274 |
| op.ota_inn_vmargin | 0.4539..0.4568 | 0.6473..0.6509 | 0.5462..0.5492 | 0.5462..0.5492 | 0.6484..0.652 | 0.4572..0.46 | 0.4539..0.4568 | 0.6473..0.6509 |
| op.ota_load_d_vmargin | 0.4812..0.4832 | 0.5903..0.5929 | 0.5446..0.5468 | 0.5446..0.5468 | 0.6196..0.6223 | 0.5106..0.5126 | 0.4812..0.4832 | 0.5903..0.5929 |
| op.ota_load_vmargin | 0.4984..0.499 | 0.6137..0.6148 | 0.5653..0.5661 | 0.5653..0.5661 | 0.6464..0.6474 | 0.5314..0.5321 | 0.4984..0.499 | 0.6137..0.6148 |
| op.ota_drive_vmargin | 0.1956..0.1988 | 0.2322..0.2348 | 0.2123..0.2153 | 0.2123..0.2153 | 0.2314..0.234 | 0.1948..0.198 | 0.1956..0.1988 | 0.2322..0.2348 |
| op.ota_source_vmargin | 1.181..1.536 | 1.216..1.571 | 1.197..1.552 | 1.197..1.552 | 1.216..1.571 | 1.181..1.536 | 1.181..1.536 | 1.216..1.571 |
| op.ota_ref_p_ua | 10.8..11.4 | 10.49..11.23 | 10.51..11.14 | 10.51..11.14 | 10.21..10.92 | 10.51..11.09 | 10.8..11.4 | 10.49..11.23 |
| op.ota_sink_ua | 10.73..11.64 | 10.13..11.27 | 10.29..11.26 | 10.29..11.26 | 9.799..10.9 | 10.39..11.26 | 10.73..11.64 | 10.13..11.27 |
| op.ota_tail_ua | 52.39..57.73 | 48.19..55.03 | 49.79..55.54 | 49.79..55.54 | 46.55..53.33 | 50.77..55.91 | 52.39..57.73 | 48.19..55.03 |
| op.ota_inp_ua | 26.21..28.88 | 24.12..27.54 | 24.92..27.79 | 24.92..27.79 | 23.3..26.69 | 25.4..27.97 | 26.21..28.88 | 24.12..27.54 |
| op.ota_inn_ua | 26.18..28.85 | 24.07..27.49 | 24.87..27.75 | 24.87..27.75 | 23.24..26.63 | 25.36..27.93 | 26.18..28.85 | 24.07..27.49 |
| op.ota_source_ua | 64.82..70.86 | 60.89..68.3 | 62.08..68.48 | 62.08..68.48 | 59.04..66.21 | 62.87..68.65 | 64.82..70.86 | 60.89..68.3 |
| op.ota_supply_ua | 138.7..151.6 | 129.7..145.8 | 132.7..146.4 | 132.7..146.4 | 125.6..141.4 | 134.5..146.9 | 138.7..151.6 | 129.7..145.8 |
| op.comparator_strobe_p_vmargin | -0.7783..-0.621 | -0.6352..-0.4585 | -0.7636..-0.5727 | -0.7636..-0.5727 | -0.6949..-0.4813 | -0.8522..-0.6537 | -0.7783..-0.621 | -0.6352..-0.4585 |
| op.comparator_strobe_n_vmargin | 1.568..1.928 | 1.587..1.947 | 1.577..1.937 | 1.577..1.937 | 1.587..1.947 | 1.569..1.929 | 1.568..1.928 | 1.587..1.947 |
| op.comparator_tail_vmargin | 1.053..1.384 | 0.9794..1.295 | 1.066..1.395 | 1.066..1.395 | 1.049..1.337 | 1.148..1.484 | 1.053..1.384 | 0.9794..1.295 |
| op.comparator_inp_vmargin | 0.4613..0.4896 | 0.5721..0.6161 | 0.4655..0.4961 | 0.4655..0.4961 | 0.5015..0.5732 | 0.3658..0.3892 | 0.4613..0.4896 | 0.5721..0.6161 |
| op.comparator_inn_vmargin | 0.4613..0.4896 | 0.5721..0.6161 | 0.4655..0.4961 | 0.4655..0.4961 | 0.5015..0.5732 | 0.3658..0.3892 | 0.4613..0.4896 | 0.5721..0.6161 |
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
| op.comparator_decb_na_vmargin | 0.2294..0.2614 | 0.3747..0.4018 | 0.3122..0.343 | 0.3122..0.343 | 0.4847..0.5162 | 0.2799..0.3125 | 0.2294..0.2612 | 0.3747..0.4019 |
| op.comparator_decb_nb_vmargin | 1.286..1.614 | 1.177..1.51 | 1.219..1.548 | 1.219..1.548 | 1.066..1.394 | 1.233..1.56 | 1.285..1.614 | 1.177..1.51 |
| op.comparator_supply_ua | 0.0768..0.1534 | 5.849e-05..0.0001635 | 0.0005175..0.001145 | 0.0005175..0.001145 | 1.999e-05..2.944e-05 | 0.002225..0.003815 | 0.0768..0.1534 | 5.849e-05..0.0001635 |
| op.bias_mn0_vmargin | 0.545..0.545 | 0.6447 | 0.6055 | 0.6055 | 0.6775 | 0.5775 | 0.545..0.545 | 0.6447 |
| op.bias_mn0_ua | 20..20 | 20 | 20 | 20 | 20 | 20 | 20..20 | 20 |
| op.bias_mn1_vmargin | 0.3776..0.7346 | 0.2524..0.6091 | 0.2976..0.6543 | 0.2976..0.6543 | 0.2156..0.5721 | 0.3356..0.6924 | 0.3776..0.7346 | 0.2524..0.6091 |
| op.bias_mn1_ua | 19.72..20.26 | 19.21..19.94 | 19.45..20.07 | 19.45..20.07 | 19.06..19.83 | 19.6..20.15 | 19.72..20.26 | 19.21..19.94 |
| op.bias_mp0_vmargin | 0.845..0.8457 | 1.073..1.073 | 0.9671..0.9678 | 0.9671..0.9678 | 1.104..1.105 | 0.8784..0.8792 | 0.845..0.8457 | 1.073..1.073 |
| op.bias_mp0_ua | 19.72..20.26 | 19.21..19.94 | 19.45..20.07 | 19.45..20.07 | 19.05..19.82 | 19.6..20.15 | 19.72..20.26 | 19.21..19.94 |
| op.bias_mn2_vmargin | 0.778..1.199 | 0.5276..0.9539 | 0.578..0.9795 | 0.578..0.9795 | 0.4049..0.795 | 0.6054..0.9937 | 0.778..1.199 | 0.5276..0.9539 |
| op.bias_mn2_ua | 20.31..20.78 | 19.8..20.46 | 19.96..20.49 | 19.96..20.49 | 19.53..20.17 | 20.04..20.5 | 20.31..20.78 | 19.8..20.46 |
| op.bias_mpt_vmargin | 0.3284..0.6548 | 0.2261..0.5632 | 0.2198..0.5429 | 0.2198..0.5429 | 0.09918..0.4196 | 0.2079..0.5239 | 0.3284..0.6548 | 0.2261..0.5632 |
| op.bias_mpt_ua | 20.75..20.98 | 20.79..21.31 | 20.68..20.7 | 20.68..20.7 | 20.29..20.51 | 20.51..20.68 | 20.75..20.98 | 20.79..21.31 |
| op.bias_mptc_vmargin | 0.08289..0.1246 | 0.2204..0.2518 | 0.1575..0.1979 | 0.1575..0.1979 | 0.2364..0.2762 | 0.1004..0.1468 | 0.08289..0.1246 | 0.2204..0.2518 |
| op.bias_mptc_ua | 20.75..20.98 | 20.79..21.31 | 20.68..20.7 | 20.68..20.7 | 20.29..20.51 | 20.51..20.68 | 20.75..20.98 | 20.79..21.31 |
| op.bias_mntc_vmargin | 0.1201..0.148 | 0.3581..0.382 | 0.2547..0.2788 | 0.2547..0.2788 | 0.4236..0.4451 | 0.1493..0.1794 | 0.1201..0.148 | 0.3581..0.382 |
| op.bias_mntc_ua | 20.75..20.98 | 20.79..21.31 | 20.68..20.7 | 20.68..20.7 | 20.29..20.51 | 20.51..20.68 | 20.75..20.98 | 20.79..21.31 |
| op.bias_mnt_vmargin | 0.2685..0.2929 | 0.1956..0.2163 | 0.2355..0.2575 | 0.2355..0.2575 | 0.181..0.2009 | 0.2843..0.312 | 0.2685..0.2929 | 0.1956..0.2163 |
| op.bias_mnt_ua | 20.75..20.98 | 20.79..21.31 | 20.68..20.7 | 20.68..20.7 | 20.29..20.51 | 20.51..20.68 | 20.75..20.98 | 20.79..21.31 |
| op.bias_mns_vmargin | 0.2695..0.3178 | 0.1772..0.2216 | 0.2239..0.2682 | 0.2239..0.2682 | 0.1608..0.2001 | 0.2777..0.3266 | 0.2695..0.3178 | 0.1772..0.2216 |
| op.bias_mns_ua | 21.01..21.66 | 20.26..21.08 | 20.37..20.99 | 20.37..20.99 | 19.77..20.49 | 20.39..20.92 | 21.01..21.66 | 20.26..21.08 |
| op.bias_mnsc_vmargin | 0.1603..0.4817 | 0.1211..0.445 | 0.112..0.436 | 0.112..0.436 | 0.07853..0.4057 | 0.0889..0.4079 | 0.1603..0.4817 | 0.1211..0.445 |
| op.bias_mnsc_ua | 21.01..21.66 | 20.26..21.08 | 20.37..20.99 | 20.37..20.99 | 19.77..20.49 | 20.39..20.92 | 21.01..21.66 | 20.26..21.08 |
| op.bias_mpa_vmargin | 0.4268..0.4899 | 0.7674..0.8355 | 0.6868..0.73 | 0.6868..0.73 | 0.9224..0.9543 | 0.6265..0.6562 | 0.4268..0.4899 | 0.7674..0.8355 |
| op.bias_mpa_ua | 20.31..20.78 | 19.8..20.46 | 19.96..20.49 | 19.96..20.49 | 19.53..20.17 | 20.04..20.5 | 20.31..20.78 | 19.8..20.46 |
| op.bias_mpc1_vmargin | 0.1976..0.5263 | 0.3303..0.6643 | 0.2104..0.5406 | 0.2104..0.5406 | 0.2422..0.5736 | 0.08923..0.4111 | 0.1976..0.5263 | 0.3303..0.6643 |
| op.bias_mpc1_ua | 18.38..19.68 | 17.79..19.22 | 17.99..19.35 | 17.99..19.35 | 17.49..18.96 | 17.9..19.36 | 18.38..19.68 | 17.79..19.22 |
| op.bias_mnc1_vmargin | 0.6788..0.6893 | 0.7526..0.7614 | 0.718..0.7266 | 0.718..0.7266 | 0.7783..0.7862 | 0.6912..0.7013 | 0.6788..0.6893 | 0.7526..0.7614 |
| op.bias_mnc1_ua | 18.38..19.68 | 17.79..19.22 | 17.99..19.35 | 17.99..19.35 | 17.49..18.96 | 17.9..19.36 | 18.38..19.68 | 17.79..19.22 |
| op.bias_mpcm_vmargin | 1.156..1.499 | 1.22..1.561 | 1.104..1.442 | 1.186..1.529 | 1.222..1.561 | 1.157..1.499 | 1.07..1.409 | 1.142..1.478 |
| op.bias_mpcm_ua | 140.9..147.9 | 135.5..144.3 | 137.5..145.2 | 138.3..146 | 135.1..143.7 | 140.3..147.2 | 140..147.1 | 134.6..143.4 |
| op.bias_mpst_vmargin | 1.28..1.63 | 1.333..1.681 | 1.261..1.608 | 1.305..1.655 | 1.336..1.683 | 1.282..1.631 | 1.233..1.58 | 1.291..1.636 |
| op.bias_mpst_ua | 20.36..21.37 | 19.61..20.87 | 19.86..20.95 | 19.92..21.01 | 19.37..20.61 | 20.13..21.11 | 20.3..21.31 | 19.54..20.8 |
| op.ta_mn_vmargin | 0.2581..0.2826 | 0.1854..0.2061 | 0.2355..0.2575 | 0.2355..0.2575 | 0.1913..0.2112 | 0.2946..0.3222 | 0.2581..0.2826 | 0.1854..0.2061 |
| op.ta_mn_ua | 1020..1031 | 1014..1040 | 1034..1035 | 1034..1035 | 1037..1048 | 1042..1051 | 1020..1031 | 1014..1040 |
| op.ta_mnc_vmargin | 0.134..0.162 | 0.3717..0.3957 | 0.2547..0.2788 | 0.2547..0.2788 | 0.4103..0.4318 | 0.136..0.1661 | 0.134..0.162 | 0.3717..0.3957 |
| op.ta_mnc_ua | 1020..1031 | 1014..1040 | 1034..1035 | 1034..1035 | 1037..1048 | 1042..1051 | 1020..1031 | 1014..1040 |
| op.ta_mp_vmargin | 0.3265..0.6526 | 0.2245..0.5613 | 0.2198..0.5429 | 0.2198..0.5429 | 0.1014..0.4221 | 0.2105..0.5268 | 0.3265..0.6526 | 0.2245..0.5613 |
| op.ta_mp_ua | 1020..1031 | 1014..1040 | 1034..1035 | 1034..1035 | 1037..1048 | 1042..1051 | 1020..1031 | 1014..1040 |
| op.ta_mpc_vmargin | 0.08814..0.1301 | 0.2258..0.2574 | 0.1575..0.1979 | 0.1575..0.1979 | 0.2304..0.27 | 0.09451..0.1407 | 0.08814..0.1301 | 0.2258..0.2574 |
| op.ta_mpc_ua | 1020..1031 | 1014..1040 | 1034..1035 | 1034..1035 | 1037..1048 | 1042..1051 | 1020..1031 | 1014..1040 |
| op.saturated_margin_mv | 82.89..120.1 | 121.1..206.1 | 112..197.9 | 112..197.9 | 78.53..200.1 | 88.9..136 | 82.89..120.1 | 121.1..206.1 |
| stability.ota_current_ua | 138.7 | 145.8 | 140 | 140 | 125.6 | 134.5 | 151.6 | 145.8 |
| stability.ota_offset_mv | 0.2544 | 0.2571 | 0.2575 | 0.2575 | 0.2994 | 0.291 | 0.2345 | 0.2571 |
| stability.ota_comparator_cap_1mhz | 9.033e-13 | 9.297e-13 | 9.144e-13 | 9.144e-13 | 8.871e-13 | 8.906e-13 | 9.247e-13 | 9.297e-13 |
| stability.comparator_input_ff | 903.3 | 929.7 | 914.4 | 914.4 | 887.1 | 890.6 | 924.7 | 929.7 |
| stability.ota_crossover | 3.887e+07 | 6.767e+07 | 5.684e+07 | 4.63e+07 | 5.166e+07 | 3.642e+07 | 5.382e+07 | 8.946e+07 |
| stability.ota_crossover_phase | -112.1 | -112 | -103.3 | -111.7 | -112.9 | -114.2 | -102.4 | -114.8 |
| stability.ota_dc_loop_gain_db | 68.92 | 72.32 | 71.34 | 71.36 | 73.87 | 70.32 | 68.85 | 72.31 |
| stability.ota_ugb_mhz | 38.87 | 67.67 | 56.84 | 46.3 | 51.66 | 36.42 | 53.82 | 89.46 |
| stability.ota_supply_gain | 0.001847 | 0.001402 | 0.001601 | 0.001585 | 0.002635 | 0.001899 | 0.001379 | 0.001412 |
| stability.ota_psrr_1mhz_db | 54.67 | 57.07 | 55.91 | 56 | 51.58 | 54.43 | 57.21 | 57.01 |
| stability.ta_dc_loop_gain_db | 32.12 | 32.93 | 38.38 | 38.38 | 42.42 | 41.15 | 32.3 | 32.93 |
| stability.dump_dc_loop_gain_db | 70.95 | 74.7 | 73.51 | 73.54 | 76.22 | 72.35 | 70.89 | 74.68 |
| stability.replica_dc_loop_gain_db | 31.64 | 34.11 | 34.41 | 34.41 | 34.18 | 33.9 | 31.92 | 34.11 |
| stability.ota_phase_margin_deg | 67.92 | 68 | 76.7 | 68.34 | 67.11 | 65.84 | 77.57 | 65.23 |
| stability.ota_crossover_mhz | 38.85 | 67.63 | 56.82 | 46.28 | 51.64 | 36.41 | 53.79 | 89.41 |
| stability.ta_phase_margin_deg | 99.27 | 100.2 | 94.57 | 88.78 | 80.41 | 81.77 | 106.2 | 107.7 |
| stability.ta_crossover_mhz | 13.71 | 16.59 | 20.73 | 25.95 | 34.84 | 28.43 | 9.766 | 11.87 |
| stability.dump_phase_margin_deg | 75.47 | 82.39 | 92.98 | 80.2 | 81.17 | 75.97 | 91.35 | 83.07 |
| stability.dump_crossover_mhz | 34.9 | 62.65 | 46.98 | 41.69 | 46.84 | 32.33 | 42.49 | 83.66 |
| stability.replica_phase_margin_deg | 96.41 | 97.3 | 98.12 | 96.32 | 96.5 | 95.8 | 98.13 | 99.26 |
| stability.replica_crossover_mhz | 2.95 | 3.96 | 3.023 | 3.72 | 4.176 | 3.432 | 2.489 | 3.233 |
| comparator.supply | 1.62 | 1.98 | 1.8 | 1.8 | 1.62 | 1.62 | 1.98 | 1.98 |
| comparator.start_level | 9.886e-05..1.62 | 6.06e-07..1.98 | 1.043e-06..1.8 | 1.043e-06..1.8 | 6.484e-07..1.62 | 4.3e-06..1.62 | 0.0001631..1.98 | 6.06e-07..1.98 |
| comparator.level | 0.0001033..1.62 | 2.181e-06..1.98 | 4.936e-06..1.8 | 4.936e-06..1.8 | 2.971e-06..1.62 | 1.16e-05..1.62 | 0.0001678..1.98 | 2.181e-06..1.98 |
| comparator.strobe_edge | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 | 3.51e-08 |
| comparator.dec_edge | 3.738e-08..3.739e-08 | 3.669e-08..3.673e-08 | 3.736e-08..3.738e-08 | 3.736e-08..3.738e-08 | 3.952e-08..3.96e-08 | 3.841e-08..3.841e-08 | 3.667e-08..3.668e-08 | 3.669e-08..3.673e-08 |
| comparator.dec_plus_2mv | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator.dec_minus_2mv | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator.delay_ns | 2.288 | 1.624 | 2.276 | 2.276 | 4.494 | 3.308 | 1.577 | 1.624 |
| comparator.offset_mv | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 | -0.002441 |
| dac.at_mid | 0.0006099 | 0.0006061 | 0.0002506 | 0.0005921 | 0.0005288 | 0.000575 | 0.0002806 | 0.0002631 |
| dac.at_up | 0.001264 | 0.001235 | 0.001236 | 0.001217 | 0.001096 | 0.001196 | 0.001357 | 0.001255 |
| dac.at_half | 0.0009203 | 0.0009049 | 0.0007177 | 0.0008884 | 0.0007974 | 0.0008674 | 0.0007915 | 0.0007348 |
| dac.dac_step_mv | 0.6545 | 0.6291 | 0.9853 | 0.6253 | 0.5668 | 0.6214 | 1.077 | 0.9916 |
| dac.half_ratio | -0.5258 | -0.5251 | -0.5259 | -0.5262 | -0.5261 | -0.5295 | -0.5255 | -0.5243 |
| noise.nf_db | 6.325 | 4.722 | 5.272 | 5.517 | 5.098 | 6.125 | 5.974 | 4.458 |
| noise.noise_source_fraction | 0.2331 | 0.3372 | 0.2971 | 0.2807 | 0.3092 | 0.2441 | 0.2527 | 0.3583 |
| noise.folded_pa2hz | 156.3 | 118.5 | 173.8 | 163.3 | 157.4 | 190.7 | 164.6 | 125.6 |
| noise.sampling_pa2hz | 0.9782 | 0.6368 | 1.052 | 0.8198 | 0.6368 | 0.9782 | 1.255 | 0.8172 |
| noise.dump_ota_pa2hz | 7.013 | 3.314 | 4.489 | 4.357 | 2.91 | 6.352 | 6.502 | 3.308 |
| noise.output_ota_pa2hz | 1.077 | 0.5399 | 1.366 | 0.8294 | 0.6011 | 1.108 | 1.651 | 0.8892 |
| noise.source_pa2hz | 38.54 | 41.47 | 53.69 | 47.54 | 49.95 | 48.6 | 43.97 | 46.8 |
| Row | Figure | Limit | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| history_pole | core.f_h_mhz | >= 2.71 and <= 3.13 MHz | 2.815 | 2.814 | 2.824 | 2.816 | 2.817 | 2.817 | 2.823 | 2.823 |
| zero_input_mean | core.b_zero_mv | >= -0.1 and <= 0.1 mV | -0.0007499 | -0.0009807 | -0.0006409 | -0.0008377 | -0.0006827 | -0.0007153 | -0.0007439 | -0.0007449 |

| Figure | ff_lowv_hot | ff_cold_highv | tt_passives_high | tt_passives_low | ss_passives_low_cold | ss_passives_low_hot | ff_passives_high_hot | ff_passives_high_cold |
|---|---|---|---|---|---|---|---|---|
| core.g_h_us | 58.6 | 58.71 | 73.7 | 58.71 | 58.74 | 58.63 | 73.67 | 73.76 |
| core.f_h_mhz | 2.815 | 2.814 | 2.824 | 2.816 | 2.817 | 2.817 | 2.823 | 2.823 |
| core.f_b_mhz | 2.619 | 2.618 | 2.623 | 2.62 | 2.621 | 2.621 | 2.622 | 2.622 |
| core.b_zero_mv | -0.0007499 | -0.0009807 | -0.0006409 | -0.0008377 | -0.0006827 | -0.0007153 | -0.0007439 | -0.0007449 |
