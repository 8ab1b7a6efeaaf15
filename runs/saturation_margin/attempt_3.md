# Attempt 3: TA NMOS input and vcasn diode widened

Row `saturation_margin` (bench `op`, schematic), the bias replica's cascode; the analysis is in runs/saturation_margin.md.

Change: TA NMOS input widened to w = 300 (kept in the cells) and the vcasn diode to w = 0.5 (kept).

Run: `signoff sim CONFIG op --corner CORNER` on a copy of the cells in build/, changed there, with the cells of the OTA resize (commit a0b6f05) otherwise.

Result: Every TA device at 59 mV or more at the four locked corners (the PMOS cascode went from 17 to 59 mV at ff_hot), the vcasn source from 16 to 89 mV at ss_hot. The replica's cascode is unchanged: -107 mV at tt, -22 mV at ss_hot, -541 mV at ff_hot.
