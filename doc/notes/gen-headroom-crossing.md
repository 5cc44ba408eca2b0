# Generator headroom at the crossings

At ss, 85 C, vdd 1.62 V, with the resistor and capacitor low (corner ss_hot_low of the crossing configuration) and vin 3.6 V, the resistor carries 3.7 uA, the most of any case. With MS and MC at W 4, L 12, g sat at 1.31 V, MC was 35 mV and MS 38 mV above saturation (the project's limit is 50 mV), and the OTA's load MLDO had 130 mV of drain headroom left under g (limit 150 mV). Both come from the sink's overdrive, which the slow, hot devices need at that current, since the cascode holds s1 and s2 near 0.5 V and g has to rise with the overdrive.

MS, MC and the quarter twin MB were widened by half (W 6, W 6, W 1.5) at the same length. The overdrive falls by about a fifth, and g by 60 mV at that corner. The larger gate area leaves the mismatch unchanged, as a 30-sample gen_op run at tt shows (iramp sigma over mean 2.53 / 1.26% at vin 1.7 / 3.6 V, against 2.56 / 1.25% before).

| case | vin | sat_margin_mv | g_top_mv | g_floor_mv |
|---|---|---|---|---|
| ss_hot_low, before | 3.6 V | 34.6 | 130.4 | 893.5 |
| ss_hot_low | 1.7 / 3.6 V | 85.4 / 129.0 | 488.3 / 218.1 | 510.9 / 780.7 |
| ff_hot_lowvdd | 1.7 / 3.6 V | 75.6 / 75.1 | 543.6 / 285.0 | 431.0 / 689.2 |
| ff_cold_high | 1.7 / 3.6 V | 73.0 / 98.5 | 858.1 / 685.8 | 636.5 / 808.6 |
| tt | 1.7 / 3.6 V | 79.6 / 126.0 | 672.3 / 459.0 | 582.7 / 795.8 |
| ss_cold | 1.7 / 3.6 V | 76.4 / 76.6 | 448.8 / 269.1 | 712.6 / 892.1 |
| ff_hot | 1.7 / 3.6 V | 76.2 / 73.7 | 903.1 / 645.7 | 431.6 / 688.7 |

Every row comes from `signoff sim signoff/bort_cross.toml gen_op --corner C --at vin=1.7,3.6`, on the schematic. gen_op reads the devices' saturation voltages, which the renumbered extraction does not offer, so its rows are held in that configuration, which now carries the three main corners as well. These figures include the later 0.75 uA OTA tail of the layout note, which leaves the tail device the least margin at ss_cold (76 mV, 117 mV with the 0.5 uA tail). Elsewhere the least margin is the PMOS mirror's input cascode at the fast corners.

The wider sink puts more capacitance on g. With the 0.5 uA tail of that time the clamp bench read 75.7 / 95.8 deg at tt, 78.9 / 98.4 deg at ss_cold and 69.3 / 87.5 deg at ff_hot (vin 1.7 / 3.6 V). g now works lower, so the hold resistor of the note on the x overshoot at enable was set to 170 kOhm then to keep the start-up at vin 1.7 V under 0.85 us. The layout note gives the values that the drawn cell needed later.
