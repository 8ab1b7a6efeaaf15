# Saturation margin and the bias replica loop

Row `saturation_margin` takes the smallest V_DS - V_DSAT of the OTA, bias mirror, replica and TA devices that must stay saturated (bench `op`, schematic), at 1.62, 1.8 and 1.98 V at every locked corner, with a floor of 50 mV. Row `ta_current` holds one TA side's current within 15% of its tt value over the same corners and supplies. Both are met with the replica loop described here.

## The replica loop

The bias block holds one finger of each of the TA's four devices: the PMOS input (6 um), the PMOS cascode with its gate on vss (0.8 um, l = 0.18), the NMOS cascode on vcasn (1 um) and the NMOS input (6 um). The TA is built of 50 such fingers. The replica's NMOS gate sits on its own output, as the TA's sits on its output through R_f, so the replica is a 1/50 copy of the TA at every node, and its PMOS cascode drain is at the TA's drain level. A copy of the replica's NMOS pair carries the replica's current into a PMOS mirror, which returns it onto vbpt against the 20 uA that xmn2 sinks from ibias. The loop therefore moves vbpt until the replica carries 20 uA, and the TA carries 50 times that. vbpt is the loop's only high-impedance node, and its 2 pF capacitor with the two TAs' gate networks makes the dominant pole. Every other node of the loop is a diode or a cascode source.

The earlier replica had its PMOS input diode-connected through its cascode, so the cascode's drain sat on vbpt, one V_SG below vdd, and its margin and the TA input's added up to V_SG - 2 V_DSAT whatever the gate bias (-541 mV at ff_hot, 1.98 V). With the cascode in triode the TA current followed the supply: 1.55 to 2.05 mA at ff_hot.

## Figures

`signoff sim signoff/seltap.toml op --corner CORNER` at the four corners, schematic, final cells (TA current of one side, the smallest margin and the device that sets it):

| Corner | vdd (V) | TA current (uA) | Smallest margin (mV) | Device |
|---|---|---|---|---|
| tt | 1.62 | 1035 | 112 | sense cascode of the replica loop |
| tt | 1.8 | 1034 | 179 | TA PMOS cascode |
| tt | 1.98 | 1035 | 198 | TA PMOS cascode |
| ss_cold | 1.62 | 1037 | 79 | sense cascode of the replica loop |
| ss_cold | 1.8 | 1042 | 183 | replica sense NMOS |
| ss_cold | 1.98 | 1048 | 200 | replica sense NMOS |
| ss_hot | 1.62 | 1042 | 89 | sense cascode of the replica loop |
| ss_hot | 1.8 | 1046 | 119 | TA PMOS cascode |
| ss_hot | 1.98 | 1051 | 136 | TA NMOS cascode |
| ff_hot | 1.62 | 1031 | 83 | replica PMOS cascode (TA's own: 88 mV) |
| ff_hot | 1.8 | 1024 | 105 | replica PMOS cascode (TA's own: 110 mV) |
| ff_hot | 1.98 | 1020 | 120 | NMOS cascode of the replica |

The TA current stays within 1020 to 1051 uA, -1.4% to +1.6% about its tt value. The TA's PMOS cascode, which had 36 mV at ff_hot and 1.62 V with the earlier cells, now has 88 mV, and its input device has 101 mV at ss_cold and 1.62 V. The loop's phase margin is 96 to 98 degrees at a crossover of 2.7 to 3.3 MHz (bench `stability`, row `replica_stability`).

## How the cascode length was chosen

The margin of the PMOS cascode is about its threshold less the output level (the NMOS input's V_GS), and the margin of the PMOS input is what the cascode leaves of vdd. At l = 0.15 the cascode had -16 mV at ff_hot and 1.62 V while the input had 165 mV at ss_cold. At l = 0.3, whose threshold is higher, the cascode had 196 mV at ff_hot and the input -62 mV at ss_cold. At l = 0.18 the two worst cases are 88 and 101 mV. The NMOS cascode's fingers went from 0.42 to 1 um, because the narrow fingers' higher threshold left the NMOS input 27 mV at ss_cold.

## Earlier attempts

Three attempts with the earlier replica are kept in runs/saturation_margin/. Each was a set of `op` runs on a copy of the cells. They showed that no cascode bias fits every corner while the replica's cascode drain sits on vbpt, and that a replica without its cascode leaves the TA current at 0.61 mA at ss_cold. The record then said that every TA device had 59 mV or more at the four locked corners. That held at 1.98 V only, because at ff_hot the TA's PMOS cascode had 36.0 mV at 1.62 V and 48.2 mV at 1.8 V.
