# x overshoot at enable

## Failure
The hold bench, vin 3.6 V, raises en 0.2 us after vdd has settled. With the first-cut generator x then reached 2.00 V at tt, 2.07 V at ss_cold and 2.02 V at ff_hot for about 10 ns, above the 1.98 V that thin-oxide devices on x may see. The generator of the mismatch round, with its longer sink and slower loop, gave 2.76, 2.78 and 2.76 V. With en tied to vdd during the vdd ramp, x reached 2.6 V at tt, because the clamp cannot regulate below about 1.5 V of vdd while SWEN already conducts.

## Cause
When en rises, SWEN switches the resistor top from 0 to vin within a few nanoseconds and the x hold switch lets go. Two things then keep the sink from taking the resistor current.

The cascode gate vc starts from ground and is lifted only by the quarter bias leg, whose current follows g. At the g hold level that current is a few tens of nanoamperes, so vc stayed below 0.05 V for the first 100 ns at tt, and x climbed at the full resistor current until the rising g sped the leg up (2.76 V peak, 160 ns after en).

g was held at the level of MS at about 1 uA (0.94 V at tt), while at vin 3.6 V it works at 1.25 V. Through the Miller capacitor, x has to move about (Cg + Cc)/Cc, roughly 2.5 times, as far as g does, so the 0.31 V step costs about 0.8 V on x even with the cascodes on.

## Fix
A 7 um square MIM (about 100 fF) from en to vc kicks vc to about 1.2 V with the en edge, so MSC and MCC conduct before SWEN closes. The bias leg then settles vc to its level, and MBo still grounds it while en is low. The resistor between the ibias pin and MIB went from 90 to 230 kOhm, which put the g hold level near the middle of its working range, so enable moves g by about 0.15 V in either direction. At vin 1.7 V x now dips below vout at enable instead, which stresses nothing.

Each change alone, at tt and vin 3.6 V with the W 4 sink of that time and a 230 kOhm resistor: the kick gave 1.90 V, the hold level 2.57 V, both 1.68 V.

The sink and its twin were later widened to W 6 for headroom (see the note on the generator's headroom at the crossings), which lowers g, so the resistor was set to 170 kOhm. A larger one kept x lower but slowed start-up at vin 1.7 V to 0.92 us at ss_cold and ff_hot, because g then has to fall further. The figures for the generator as it now stands:

| corner | enable_x_v, vin 3.6 V | gen_settle, vin 1.7 / 3.6 V |
|---|---|---|
| tt | 1.746 V | 0.719 / 0.347 us |
| ss_cold | 1.778 V | 0.785 / 0.474 us |
| ff_hot | 1.771 V | 0.843 / 0.431 us |

Every figure is from the schematic, by `signoff sim signoff/bort.toml hold --corner C --at vin=3.6 --schematic` and the startup bench with `--at vin=1.7,3.6`. The hold bench was read as it stood, with vin as a DC source. vc peaked at 1.24 V at ff_hot and fell to −0.25 V for a moment when en fell, which MBo then removes. gen_op, gen_hold and the enable bench at tt were rerun after the kick and still met their rows.

## Attempt taken back
The cascode gate vc was held at vdd instead of ground while en is low, so that MSC conducts from the first instant and the sink already carries the held g current. The hold bench at vin 3.6 V then gave enable_x_v of 1.98, 1.97 and 2.03 V (tt, ss_cold, ff_hot), down from 2.00, 2.70 and 2.67 V without the change, but startup at ss_cold, vin 1.7 V, went from 0.85 to 1.28 us, past the 1 us of gen_settle.

## Power-up with en tied to vdd
en must be raised only once vdd is within its range, which the pins table of the README states.
