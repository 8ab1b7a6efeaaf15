# Attempt 1: cascode gates on a swept bias

Row `saturation_margin` (bench `op`, schematic), the bias replica's cascode; the analysis is in runs/saturation_margin.md.

Change: Cascode gates of the TA and the replica on a bias vcasp instead of vss, swept 0 to 0.6 V at tt, ss_cold and ff_hot.

Run: `signoff sim CONFIG op --corner CORNER` on a copy of the cells in build/, changed there, with the cells of the OTA resize (commit a0b6f05) otherwise.

Result: ss_cold needs vcasp below 0.04 V (TA input 89 mV at 0 V), tt needs 0.16 to 0.28 V, ff_hot needs more than 0.75 V for the replica and less than 0.45 V for the TA input (at 0.6 V: replica cascode -79 mV, TA input 146 mV). No bias that tracks the supply fits all three.
