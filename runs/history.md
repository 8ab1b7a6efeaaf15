# History node of the whole chain

`make history` runs benches/history.sp on the whole chain at the four corners, schematic. A differential 1 uA step into the two history nodes at 0.5 us gives G_H from the settled move and the history pole from its time constant (a fit to the one-period average, `measure.history`). A second run, to 0.5 us with no step, shifts the threshold of one input device of the p side's dump OTA by 1 mV, and the move of H over the move of the dump OTA's D - H is the offset transfer factor G_HD/G_R.

## C_H for a 2 MHz pole

With C_H = 4.2 pF (cells before this page's runs, OTA already resized) the pole sat at 1.50 MHz at tt, 1.54 at ss_cold, 1.51 at ss_hot and 1.43 at ff_hot: the history node carries about 1.5 pF beside its drawn C_H. Most of it is the TA's 2 pF coupling capacitor, whose TA side the R_f loop holds still at the IF, and the rest is the dump OTA's lag behind H (G_HD / (2 pi f_u)). C_H was therefore cut to 2.7 pF, which puts the effective history capacitance back near the 4.2 pF of the ideal charge-sharing model.

| Corner | G_H (uS) | History pole (MHz) | Offset transfer G_HD/G_R |
|---|---|---|---|
| tt | 60.1 | 2.00 | 2.35 |
| ss_cold | 67.7 | 2.07 | 1.79 |
| ss_hot | 67.5 | 2.00 | 1.79 |
| ff_hot | 52.5 | 1.87 | 3.82 |

These are from `signoff sim` of the history bench at each corner with the cells of commit cc609c9 and C_H drawn as one 2.7 pF plate per side (a copy of the cells in build/), schematic, before the core was drawn. The pole moves by -6.5% to +3.5% over the corners. G_H follows C_R with the capacitor corner (f_s C_R is 56 uS at tt). The transfer factor of 3.8 at ff_hot sets the limit of row `ota_offset`.

Each run took about 9 CPU-minutes (1.6 us of whole-chain transient).
