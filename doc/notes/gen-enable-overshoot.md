# x overshoot at enable

## Failure
The hold bench, vin 3.6 V, raises en 0.2 us after vdd has settled. With the first-cut generator x then reached 2.00 V at tt, 2.07 V at ss_cold and 2.02 V at ff_hot for about 10 ns, above the 1.98 V that thin-oxide devices on x may see. The generator of the mismatch round, with its longer sink and slower loop, gives 2.76, 2.78 and 2.76 V. With en tied to vdd during the vdd ramp, x reached 2.6 V at tt, because the clamp cannot regulate below about 1.5 V of vdd while SWEN already conducts.

## Cause
When en rises, SWEN switches the resistor top from 0 to vin in a few nanoseconds, while the x hold switch lets go and the cascode gate vc is still coming up from ground. The resistor current charges x for the tens of nanoseconds that the clamp needs to take it over.

## Status
Open, on the pending list with its figures. The row case_enable_x holds it. Separately, en must be raised only after vdd is within its range, which the pins table of the README states.

## Attempt 1
The cascode gate vc was held at vdd instead of ground while en is low, so that MSC conducts from the first instant and the sink already carries the held g current. The hold bench at vin 3.6 V then gave enable_x_v of 1.98, 1.97 and 2.03 V (tt, ss_cold, ff_hot), down from 2.00, 2.70 and 2.67 V without the change, but startup at ss_cold, vin 1.7 V, went from 0.85 to 1.28 us, past the 1 us of gen_settle. The change was taken back.
