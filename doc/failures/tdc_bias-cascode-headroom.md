# tdc_bias: cascodes out of saturation in the first sizing

## Design

The mirror of `tdc_bias` is a wide-swing cascode. The bottom devices (M1, M3, M5, M7, M9) share the gates `iref` and `pgate`, and the cascodes (M2, M4, M6, M8, M10) share `ncas` and `pcas`, which are set by the diodes M14 and M12. The bias diodes decide how the drain-source voltage is split between each bottom device and its cascode.

## Failure

In the first sizing the cascodes had L = 0.5 um at the density of the bottom devices, and M12 to M14 were 0.5 um / 2 um. An operating point of the `startup` deck at each corner (`signoff sim signoff/kurri_vernier.toml startup`) showed two cascodes leaving saturation:

| Corner | Device | Voltage across it | Bottom device |
|---|---|---|---|
| ff_hot | M2, input cascode | 55 mV | M1 at 0.17 V |
| ss_cold | M10, vbn cascode | 73 mV | M9 at 0.27 V |

At ff_hot the gate-source voltage of M1 is only 0.23 V, so the input cascode had no room above a 0.17 V tail. At ss_cold the narrow M12 pulled `pcas` so low that M9 took most of the 0.35 V available below vbn. The vbn current came out 4 % high at ff_hot.

## Fix

The cascodes were made L = 1 um at twice the width of their bottom devices, which lowers their saturation voltage and raises their gain. M12, M13 and M14 were widened to 1 um / 1 um, which leaves 0.09 V to 0.19 V across every bottom device over the corners. Every cascode now keeps at least 0.11 V, and the vbp sink delivers 39.2 uA at ss_cold with vbp at 0.23 V.

## Remaining error

The bottom devices run at about 0.1 V, close to their knee, so a 10 mV difference between tails still moves a branch current by about 2 %. With an exact 10 uA reference the vbn current is 1 % to 4 % high over the corners, mainly because the tail of M5 sits higher than that of M1.
