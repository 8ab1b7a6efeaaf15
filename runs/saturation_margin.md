# Saturation margin of the bias replica's cascode

Row `saturation_margin` takes the smallest V_DS - V_DSAT of the OTA, bias mirror, replica and TA devices that must stay saturated (bench `op`, schematic), with a floor of 50 mV. Every device meets it at the four locked corners except the cascode of the TA's PMOS replica in the bias block (`xmptc`). That device is in triode at tt, ss_hot and ff_hot, and this page records why the row stays unmet and what was tried.

## Why it cannot be met as built

The replica's input device `xmpt` is diode-connected through its cascode `xmptc`, whose gate sits on vss like the TA's own PMOS cascode. Its drain is therefore vbpt, one V_SG below vdd, and its source is one V_SG above ground. The margins of the TA's PMOS input and of the replica's cascode add up to

    margin(mp) + margin(mptc) = V_SG(mpt) - V_DSAT(mp) - V_DSAT(mptc)

whatever the supply or the cascode's gate voltage. At ff_hot that sum is -40 mV (`op` at ff_hot: 501 mV and -541 mV), so no gate bias can give both devices 50 mV.

## Attempts

Each attempt is a set of `op` runs on the schematic (`signoff sim CONFIG op --corner CORNER`) with the cells copied into build/ and changed there, and each has its record in runs/saturation_margin/. Only the change of attempt 3 went into the cells.

| Attempt | Change | Result |
|---|---|---|
| 1 | Cascode gates of the TA and the replica on a bias vcasp instead of vss, swept 0 to 0.6 V at tt, ss_cold and ff_hot | ss_cold needs vcasp below 0.04 V (TA input 89 mV at 0 V), tt needs 0.16 to 0.28 V, ff_hot needs more than 0.75 V for the replica and less than 0.45 V for the TA input (at 0.6 V: replica cascode -79 mV, TA input 146 mV). No bias that tracks the supply fits all three. |
| 2 | Replica without its cascode (xmpt diode-connected), TA NMOS input at w = 240 | Smallest margin 51 mV at ff_hot and 156 mV at tt (16 mV at ss_hot, in the vcasn source that attempt 3 mends), but the TA current fell to 1.03 mA at tt and 0.61 mA at ss_cold against 1.46 and 1.39 mA, because the diode's V_SD no longer matches the TA input's. That costs several dB of gain at ss_cold, so it was dropped. |
| 3 | TA NMOS input widened to w = 300 (kept in the cells) and the vcasn diode to w = 0.5 (kept) | Every TA device at 59 mV or more at the four locked corners (the PMOS cascode went from 17 to 59 mV at ff_hot), the vcasn source from 16 to 89 mV at ss_hot. The replica's cascode is unchanged: -107 mV at tt, -22 mV at ss_hot, -541 mV at ff_hot. |

The best figure is the replica's cascode itself, -541 mV at ff_hot. A replica that keeps its cascode saturated needs its cascode's drain held apart from vbpt by a level shift of about 0.6 V at ff_hot, which leaves the current sink no headroom at ss_cold, or an amplifier that forces the replica's drain to the TA's; neither fits this issue's time. With the cascode in triode the replica's input device sees a V_SD closer to its own V_SG than to the TA's, so the TA current runs 1.46 mA at tt and 2.05 mA at ff_hot for 20 uA into ibias.

The crossed corners add one more case: at ff, 1.62 V, 85 C the TA's PMOS cascode has 36 mV with the cells of attempt 3 (it had -3.9 mV before, `runs/crossed_corners.md`).
