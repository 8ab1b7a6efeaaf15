# Attempt 2: replica without its cascode

Row `saturation_margin` (bench `op`, schematic), the bias replica's cascode; the analysis is in runs/saturation_margin.md.

Change: Replica without its cascode (xmpt diode-connected), TA NMOS input at w = 240.

Run: `signoff sim CONFIG op --corner CORNER` on a copy of the cells in build/, changed there, with the cells of the OTA resize (commit a0b6f05) otherwise.

Result: Smallest margin 51 mV at ff_hot and 156 mV at tt (16 mV at ss_hot, in the vcasn source that attempt 3 mends), but the TA current fell to 1.03 mA at tt and 0.61 mA at ss_cold against 1.46 and 1.39 mA, because the diode's V_SD no longer matches the TA input's. That costs several dB of gain at ss_cold, so it was dropped.
