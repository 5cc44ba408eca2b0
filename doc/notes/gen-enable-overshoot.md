# x overshoot at enable

## Failure
The hold bench, vin 3.6 V, raises en 0.2 us after vdd has settled. With the first-cut generator x then reached 2.00 V at tt, 2.07 V at ss_cold and 2.02 V at ff_hot for about 10 ns, above the 1.98 V that thin-oxide devices on x may see. The generator of the mismatch round, with its longer sink and slower loop, gave 2.76, 2.78 and 2.76 V. With en tied to vdd during the vdd ramp, x reached 2.6 V at tt, because the clamp cannot regulate below about 1.5 V of vdd while SWEN already conducts.

## Cause
When en rises, SWEN switches the resistor top from 0 to vin within a few nanoseconds and the x hold switch lets go. Two things then keep the sink from taking the resistor current.

The cascode gate vc starts from ground and is lifted only by the quarter bias leg, whose current follows g. At the g hold level that current is a few tens of nanoamperes, so vc stayed below 0.05 V for the first 100 ns at tt, and x climbed at the full resistor current until the rising g sped the leg up (2.76 V peak, 160 ns after en).

g was held at the level of MS at about 1 uA (0.94 V at tt), while at vin 3.6 V it works at 1.25 V. Through the Miller capacitor, x has to move about (Cg + Cc)/Cc, roughly 2.5 times, as far as g does, so the 0.31 V step costs about 0.8 V on x even with the cascodes on.

## Fix
A 7 um square MIM (about 100 fF) from en to vc kicks vc to about 1.2 V with the en edge, so MSC and MCC conduct before SWEN closes. The bias leg then settles vc to its level, and MBo still grounds it while en is low. The resistor between the ibias pin and MIB went from 90 to 230 kOhm, which puts the g hold level near the middle of its working range, so enable moves g by about 0.15 V in either direction. At vin 1.7 V x now dips below vout at enable instead, which stresses nothing.

Each change alone, at tt and vin 3.6 V: the kick gives 1.90 V, the hold level 2.57 V.

| corner | enable_x_v, vin 3.6 V | gen_settle, vin 1.7 / 3.6 V | clamp_pm, vin 1.7 / 3.6 V |
|---|---|---|---|
| tt | 1.684 V | 0.668 / 0.337 us | 75.8 / 94.8 deg |
| ss_cold | 1.656 V | 0.743 / 0.379 us | 77.8 / 94.9 deg |
| ff_hot | 1.754 V | 0.764 / 0.467 us | 69.0 / 86.7 deg |

Every figure is from the schematic, by `signoff sim signoff/bort.toml hold --corner C --at vin=3.6 --schematic`, the startup bench with `--at vin=1.7,3.6`, and the clamp bench with the probe then in the cell. The hold bench was read as it stood, with vin as a DC source. vc peaks at 1.24 V at ff_hot and falls to −0.25 V for a moment when en falls, which MBo then removes. gen_op, gen_hold and the enable bench at tt were rerun and still meet their rows.

## Attempt taken back
The cascode gate vc was held at vdd instead of ground while en is low, so that MSC conducts from the first instant and the sink already carries the held g current. The hold bench at vin 3.6 V then gave enable_x_v of 1.98, 1.97 and 2.03 V (tt, ss_cold, ff_hot), down from 2.00, 2.70 and 2.67 V without the change, but startup at ss_cold, vin 1.7 V, went from 0.85 to 1.28 us, past the 1 us of gen_settle.

## Power-up with en tied to vdd
en must be raised only once vdd is within its range, which the pins table of the README states.
