# x overshoot at enable

## Failure
The hold bench, vin 3.6 V, raises en 0.2 us after vdd has settled. With the first-cut generator x then reached 2.00 V at tt, 2.07 V at ss_cold and 2.02 V at ff_hot for about 10 ns, above the 1.98 V that thin-oxide devices on x may see. The generator of the mismatch round, with its longer sink and slower loop, gave 2.76, 2.78 and 2.76 V. With en tied to vdd during the vdd ramp, x reached 2.6 V at tt, because the clamp cannot regulate below about 1.5 V of vdd while SWEN already conducts.

## Cause
When en rises, SWEN switches the resistor top from 0 to vin within a few nanoseconds and the x hold switch lets go. Two things then keep the sink from taking the resistor current.

The cascode gate vc starts from ground and is lifted only by the quarter bias leg, whose current follows g. At the g hold level that current is a few tens of nanoamperes, so vc stayed below 0.05 V for the first 100 ns at tt, and x climbed at the full resistor current until the rising g sped the leg up (2.76 V peak, 160 ns after en).

g was held at the level of MS at about 1 uA (0.94 V at tt), while at vin 3.6 V it works at 1.25 V. Through the Miller capacitor, x has to move about (Cg + Cc)/Cc, roughly 2.5 times, as far as g does, so the 0.31 V step costs about 0.8 V on x even with the cascodes on.

## Fix
A MIM from en to vc kicks vc up with the en edge, so MSC and MCC conduct before SWEN closes. The bias leg then settles vc to its level, and MBo still grounds it while en is low. On the schematic a 7 um square (about 100 fF) was enough. The kick alone gave 1.90 V at tt and vin 3.6 V, and together with a hold level of g moved to the middle of its range (230 kOhm between the ibias pin and MIB) 1.68 V.

The extracted layout took most of that back. Its wiring puts about 60 fF on vc, and enb, which carries 44 fF, fell about 0.7 ns after en, so MBo was still on while the kick arrived and drained it. vc then rose only to 0.46 V, and x reached 2.67 V at tt. Three changes followed:
- The enable inverter was doubled (W 1 and 2 um) and MBo lengthened to L 1 um, so it takes little of the kick before enb falls.
- The kick capacitor grew to 8.6 um square (about 150 fF).
- An nfet_01v8_lvt diode (W 4, L 0.5) from x to vout clamps x at about vout + 0.6 V. It leaks nothing that gen_op can see in operation (the mirror ratio at ff_hot, vin 1.7 V, stays 1.0044).

With the clamp taking the overshoot at vin 3.6 V, the g hold level could go back towards the low-vin end, which start-up at vin 1.7 V needs (see the layout note of the generator for the start-up side). The hold resistor is now 37 kOhm.

| corner | enable_x_v, schematic | enable_x_v, extracted |
|---|---|---|
| tt | 1.800 V | 1.844 V |
| ss_cold | 1.858 V | 1.906 V |
| ff_hot | 1.763 V | 1.787 V |

Both columns come from `signoff sim signoff/bort.toml hold --corner C --at vin=3.6`, with `--schematic` for the first. The hold bench was read as it stood, with vin as a DC source. Its rows print "on the schematic" in both cases, because the bench includes the top cell, but the second run simulated the extracted bort_gen, as its cells file shows. gen_hold (case_gen_hold, extracted) reads 1.249, 1.337 and 1.209 V at tt, ss_cold and ff_hot.

## Attempt taken back
The cascode gate vc was held at vdd instead of ground while en is low, so that MSC conducts from the first instant and the sink already carries the held g current. The hold bench at vin 3.6 V then gave enable_x_v of 1.98, 1.97 and 2.03 V (tt, ss_cold, ff_hot), down from 2.00, 2.70 and 2.67 V without the change, but startup at ss_cold, vin 1.7 V, went from 0.85 to 1.28 us, past the 1 us of gen_settle.

## Power-up with en tied to vdd
en must be raised only once vdd is within its range, which the pins table of the README states.
