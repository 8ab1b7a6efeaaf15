# History node of the whole chain

`make history` runs benches/history.sp on the whole chain at the four corners. A differential 1 uA step into the two history nodes at 0.5 us gives G_H from the settled move and the history pole from its time constant (a fit to the one-period average, `measure.history`). A second run, to 0.5 us with no step, shifts the threshold of one input device of the p side's dump OTA by 1 mV, and the move of H over the move of the dump OTA's D - H is the offset transfer factor G_HD/G_R.

## Final cells, extracted core

`make history` at commit 1082ce9 (C_H 2.9 pF and C_B 2.5 pF drawn with the rotating units in one row, the TA at 1.03 mA with the replica loop, the core extracted by signoff with its wiring capacitance, every other block schematic):

| Corner | G_H (uS) | History pole (MHz) | Offset transfer G_HD/G_R |
|---|---|---|---|
| tt | 65.1 | 1.98 | 2.16 |
| ss_cold | 72.3 | 2.00 | 1.82 |
| ss_hot | 71.9 | 1.93 | 1.87 |
| ff_hot | 57.6 | 1.93 | 2.73 |

The pole sits 0.9% below 2 MHz at tt and moves by -2.7% to +1.0% over the corners. The extraction gives each rotating node 41.5 to 41.8 fF of wiring, where the earlier layout gave 52 to 57 fF, and the history node about 0.3 pF. Each run took about 5 CPU-minutes.

## How C_H was chosen

With C_H = 4.2 pF (cells of commit a0b6f05, OTA already resized, schematic) the pole sat at 1.50 MHz at tt, 1.54 at ss_cold, 1.51 at ss_hot and 1.43 at ff_hot: the history node carries about 1.5 pF beside its drawn C_H. Most of it is the TA's 2 pF coupling capacitor, whose TA side the R_f loop holds still at the IF, and the rest is the dump OTA's lag behind H (G_HD / (2 pi f_u)).

| Run | C_H | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| schematic, cells of a0b6f05 | 4.2 pF | 1.50 MHz | 1.54 | 1.51 | 1.43 |
| schematic, cells of cc609c9 with C_H as one plate | 2.7 pF | 2.00 MHz | 2.07 | 2.00 | 1.87 |
| extracted core, commit a78f532 | 2.45 pF | 2.28 MHz | 2.32 | 2.23 | 2.13 |
| extracted core, commit 6f5c272 | 3.15 pF | 1.95 MHz | 1.98 | 1.92 | 1.86 |
| extracted core, rotating units in one row, TA at 1.03 mA, commit c170a2f (tt only) | 3.15 pF | 1.87 MHz | | | |
| extracted core, the same with C_H cut, commit 1082ce9 | 2.9 pF | 1.98 MHz | 2.00 | 1.93 | 1.93 |

On the schematic with 2.7 pF the transfer factor was 2.35 at tt, 1.79 at ss_cold and ss_hot and 3.82 at ff_hot. The larger of the ff_hot figures sets the limit of row `ota_offset`.
