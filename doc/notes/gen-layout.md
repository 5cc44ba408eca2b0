# Layout of bort_gen

## Floorplan
layout/bort_gen.tcl draws the cell in Magic from the kit's device generators, each device in its own guard ring. The transistors stand in two rows, nmos below and pmos above. Every net has one metal3 track in each channel that it reaches (a gate channel and a source-drain channel for each row, and one under the upper resistors), metal2 drops from the device contacts to those tracks, and a metal4 spine where a net reaches more than one channel. x and g take the tracks next to the rows, and iramp the track next to the mirror.

| group | arrangement |
|---|---|
| MS, MC, MB | units of W 1.5, L 12, upright: dummy, S C S C B C S C S, dummy |
| ramp mirror mains | units of W 4, L 8, upright: dummy, A O O A, dummy |
| mirror cascodes | units of W 4, L 1: dummy, A O O A, dummy |
| OTA pair | units of W 4, L 4: dummy, P N N P, dummy |
| OTA loads | units of W 0.5, L 4: dummy, D O O D, dummy |
| reference resistor | eight legs of the schematic's segment length in one row, a dummy leg at each end |
| nulling resistor, Cc, Ckick | right of the OTA, on the lower row's gate channel |
| OTA source resistors, hold resistor | legs in rows above the upper row, with end dummies |

The segment length is read from the `.param lseg` line of the schematic when the script runs, so the drawn resistor follows the schematic. Dummies have every terminal on vss or vdd and are dropped by LVS. Thick nmos sit 0.6 um apart, because their tip implants may not abut. Every port and every inner net is labelled on its first track.

`make layout` builds it, and `signoff run signoff/bort_gen.toml` gives DRC clean (KLayout and Magic), LVS a match (53 devices, 8 ports) and gen_alone_settle 0.67 to 0.90 us on the extraction.

## Extracted capacitance
Wiring capacitance from `signoff extract` (parasitics "c"), against the estimates that the schematic carried before the layout existed. The schematic held 3 fF on x and on g and nothing on the other nets.

| net | extracted | main neighbours |
|---|---|---|
| x | 46.1 fF | vss 18.8, gz 9.7 (in parallel with Cc), g 6.2, vout 4.6 |
| g | 98.1 fF | vss 66.7, en 9.5, x 6.2 |
| vc | 59.7 fF | vss 29.9, en 8.2 |
| pa | 52.1 fF | vdd 20.1, vss 11.2 |
| vpc | 42.4 fF | vdd 15.6, vss 11.7 |
| s1, s2 | 24.1, 24.3 fF | vss, each other 8.2 |
| iramp | 3.0 fF | qo 1.1, vdd 0.9 |
| total | 820 fF | |

g carries the gate contact strips of nine sink units, each 12 um long, and the track across them. The first floorplan, with the matched units lying flat and the x devices far apart, gave 129 fF on g and 120 fF on x. Standing the long units upright and gathering the x devices at the right end brought them to the values above.

## Start-up on the extraction
The first extraction settled in 1.34, 1.36 and 1.31 us at vin 1.7 V (tt, ss_cold, ff_hot), against 0.72 to 0.83 us on the schematic, and x overshot to 2.67 V at vin 3.6 V. Adding the extracted loads one at a time to the schematic showed x as the most sensitive node (120 fF alone gave 1.04 us at tt), then g. Three things happen at enable. vc rises and lifts s1 and s2 from ground, which pulls charge out of x and, through the channel capacitance of MS and MC while they are still in triode, pushes g up by about 0.1 V. MS then sinks more than the resistor current, x dips, and the clamp loop recovers through the Miller capacitor with an overshoot. Meanwhile the mirror gate pa slews from vdd.

The repairs, besides the shorter wiring:
- the OTA tail went from 0.5 to 0.75 uA (MTAIL W 3), for slew. At 1 uA the tail device came within 42 mV of saturation at ss_cold. Source resistors of 140 kOhm instead of 190 kOhm would have given it room, but lowered the least phase margin from 62 to 54 deg and took 1.13 us to settle at ss_cold.
- the g hold resistor went to 37 kOhm, so that g holds near its vin 1.7 V level and the kick on g brings it close to its working level. The x clamp takes the overshoot that this leaves at vin 3.6 V.

A smaller Cc (150 fF) was tried on the schematic with the extracted loads added, and settled more slowly.

| corner | gen_settle, vin 1.7 / 3.6 V, extracted | schematic | clamp_pm, vin 1.7 / 3.6 V, extracted | schematic |
|---|---|---|---|---|
| tt | 0.900 / 0.674 us | 0.644 / 0.557 us | 69.6 / 89.3 deg | 74.1 / 94.7 deg |
| ss_cold | 0.861 / 0.703 us | 0.630 / 0.535 us | 73.0 / 86.1 deg | 75.3 / 77.3 deg |
| ff_hot | 0.896 / 0.708 us | 0.662 / 0.533 us | 63.5 / 81.7 deg | 67.3 / 87.2 deg |

From `signoff sim signoff/bort.toml startup --corner C --at vin=1.7,3.6` and the clamp bench, with `--schematic` for the schematic columns. gen_settle keeps about 0.1 us of margin on the extraction.

## Effect on Ton
The ton bench at tt on the extraction reads −1.20, +0.47 and +3.95% at vin 1.7, 2.4 and 3.6 V, against −2.68, −1.03 and +2.48% on the schematic. About 2.3 points of the shift come from the wiring on iramp, which adds to the ramp capacitor. It was 5.8 fF before iramp got the nearest track and adjacent drain contacts, and 3.0 fF after. R·C is to be centred with the extracted generator. At ss_cold and ff_hot the extraction at code 8 reads +29.0 to +38.1% and −25.7 to −21.7%, which the corner's trim code is there to take out.

## Notes for the script
The generators are placed with `magic::gencell` at a box, and the long units are turned with `rotate 90`, which turns them clockwise about the box. A MOS generator with `topc 0` moves its device within the cell, so both gate contacts are kept, and the unused one gets a metal1 pad for the area rule. The script starts by deleting the cell's old contents, because make reruns it over its own last output.
