# Trim LSB of the ramp array

## Failure
The first array put the half cell (two units in series) and every other bit behind a bottom-plate switch. The trim bench at tt, vin 2.4 V, gave step_max_pct = 3.96 against 3.5. Odd codes stepped by 1.28 ns and even codes by 1.70 ns, so bit 0 was 0.86 of an LSB.

## Cause
A switched-off bottom plate leaves the cell in series with the switch's junction. For a whole unit that residual is about 0.5 fF. For the series pair it is about twice as much, because the middle node also carries the junction of its reset switch. Bit 0 therefore lost more of its step than its share. A second try, with the lower unit of the pair shorted by the switch, overshot to 1.08 of an LSB.

## First fix
Every bit was made 2^k copies of one cell: a unit from the ramp to a middle node and a unit from there to ground, which the bit's switch shorted. The trim bench at tt then gave equal steps of 1.41 ns, and after later retunes 25.52, 25.35 and 3.43 % (range_down_pct, range_up_pct, step_max_pct), all on the schematic.

## The drawn array
That array did not survive extraction, as the note on the ramp array's layout records: the parasitics of the drawn middle nodes cut the step to 2.35 % and made it uneven. The next array kept the rule of equal copies with the switch at the bottom plate, so that an off cell floated at n and left only a small residue. That array was replaced in turn by chains behind a top switch, whose cells are also equal copies, one cell for every bit (see the note on the trim range at the corners).
