# History node of the whole chain

`make history` runs benches/history.sp on the whole chain at the four corners. A differential 1 uA step into the two history nodes at 0.5 us gives G_H from the settled move and the history pole from its time constant (a fit to the one-period average, `measure.history`). A second run, to 0.5 us with no step, shifts the threshold of one input device of the p side's dump OTA by 1 mV, and the move of H over the move of the dump OTA's D - H is the offset transfer factor G_HD/G_R.

## Final cells, extracted core

`make history` at commit 6f5c272 (C_H 3.15 pF and C_B 2.5 pF drawn, the core extracted by signoff with its wiring capacitance, every other block schematic):

| Corner | G_H (uS) | History pole (MHz) | Offset transfer G_HD/G_R |
|---|---|---|---|
| tt | 66.8 | 1.95 | 2.11 |
| ss_cold | 74.1 | 1.98 | 1.63 |
| ss_hot | 73.7 | 1.92 | 1.64 |
| ff_hot | 58.8 | 1.86 | 3.45 |

The pole sits 2.6% below 2 MHz at tt and moves by -4.7% to +1.6% over the corners. G_H is about 12% above f_s C_R (56 uS at tt), because the extraction gives each rotating node 39 to 57 fF of wiring. Each run took about 5 CPU-minutes.

## How C_H was chosen

With C_H = 4.2 pF (cells of commit a0b6f05, OTA already resized, schematic) the pole sat at 1.50 MHz at tt, 1.54 at ss_cold, 1.51 at ss_hot and 1.43 at ff_hot: the history node carries about 1.5 pF beside its drawn C_H. Most of it is the TA's 2 pF coupling capacitor, whose TA side the R_f loop holds still at the IF, and the rest is the dump OTA's lag behind H (G_HD / (2 pi f_u)).

| Run | C_H | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| schematic, cells of a0b6f05 | 4.2 pF | 1.50 MHz | 1.54 | 1.51 | 1.43 |
| schematic, cells of cc609c9 with C_H as one plate | 2.7 pF | 2.00 MHz | 2.07 | 2.00 | 1.87 |
| extracted core, commit a78f532 | 2.45 pF | 2.28 MHz | 2.32 | 2.23 | 2.13 |
| extracted core, commit 6f5c272 | 3.15 pF | 1.95 MHz | 1.98 | 1.92 | 1.86 |

On the schematic with 2.7 pF the transfer factor was 2.35 at tt, 1.79 at ss_cold and ss_hot and 3.82 at ff_hot. The larger of the ff_hot figures sets the limit of row `ota_offset`.
