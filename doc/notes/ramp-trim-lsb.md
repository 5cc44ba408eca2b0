# Trim LSB of the ramp array

## Failure
The first array put the half cell (two units in series) and every other bit behind a bottom-plate switch. The trim bench at tt, vin 2.4 V, gave step_max_pct = 3.96 against 3.5. Odd codes stepped by 1.28 ns and even codes by 1.70 ns, so bit 0 was 0.86 of an LSB.

## Cause
A switched-off bottom plate leaves the cell in series with the switch's junction. For a whole unit that residual is about 0.5 fF. For the series pair it is about twice as much, because the middle node also carries the junction of its reset switch. Bit 0 therefore lost more of its step than its share. A second try, with the lower unit of the pair shorted by the switch, overshot to 1.08 of an LSB.

## Fix
Every bit is now 2^k copies of one cell: a unit from the ramp to a middle node and a unit from there to ground, which the bit's switch shorts. The switch and the middle-node reset switch are 0.42 um wide per cell, so the off-state residuals scale with the bit as well. The trim bench then gave equal steps of 1.41 ns. The base capacitor (two units in series with one) was then set so that the range and the step both fit. The trim bench at tt gave range_down_pct 25.53, range_up_pct 25.36 and step_max_pct 3.44, so the margins to both limits are thin and a change of ramp capacitance (for example the comparator's input) needs the base capacitor retuned.

## Retune after the comparator's kick fix
Once the comparator's turn-on no longer kicked the ramp, the same array gave range_down_pct 23.0 and step_max_pct 3.10 at tt, because a fixed kick had been shortening every pulse and so widening every relative step. The base capacitor was dropped and the unit cell enlarged from 2 um to 2.15 um square, which raises the step against the fixed parasitics (comparator input, mirror drain, wiring). The trim bench at tt then gave 25.52, 25.35 and 3.43 %. The resistor segment went from 101.7 um to 93.6 um to centre Ton at code 8.
