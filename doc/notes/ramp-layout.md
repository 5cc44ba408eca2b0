# Ramp array on the extracted layout

## Design
bort_ramp is drawn by layout/bort_ramp.tcl from the kit's MIM and nfet generators. The fifteen trim cells sit in one row inside a ring of dummy units, with bit 0 in the centre and the other bits mirrored about it. A cell is an upper unit from the ramp to its middle node m, a lower unit from m to n, a reset on m and the bit's switch on n, both under their own unit. Between cells there is a 1.9 um gap with an m3 shield on vss, kept 1.34 um from the upper unit's capm. The upper units reach the ramp through a short m4 stub to a join in the gap above the row, which also takes the base plate and the reset switch.

The nets that set the trim, from `signoff extract signoff/bort_ramp.toml bort_ramp` on the drawn cell (unit 2.43 um, base 2.1 um, reset 1.5 um long):

| net | extracted | to the ramp | to vss | schematic estimate |
|---|---|---|---|---|
| m, each cell | 3.58 fF | 1.11 fF | 1.41 fF | none |
| n, each cell | 2.70 fF | 0.21 fF | 1.44 fF | none |
| ramp wiring in the cell | 41.3 fF | | 21.2 fF | 3 fF in the top cell |

The m and n figures are equal within 0.04 fF from cell to cell, apart from the two end cells (0.08 fF less from n to the ramp in the last one). Coupling from one cell's m to the next cell's n is 0.03 fF. The cell alone, charged with 2 uA at tt (a local run of the extracted netlist), steps by 4.85 to 4.92 fF per code, except 4.72 fF from code 7 to 8, which is the two end cells of bit 3.

## Failures on the way
The first layout kept the array of the schematic, a lower unit that the bit's switch shorts, and joined each bit's middle nodes with m2 tracks under three rows of units. The extraction gave 9 to 36 fF on each middle net and up to 21 fF between two of them, and 31 fF of wiring on the ramp. A second layout gave each cell its own switches under its upper unit. Its middle nodes still carried 4.0 to 4.3 fF, depending on the row, 0.27 fF to the cell above or below, and the ramp 30 fF. The whole circuit at tt, vin 2.4 V, with that extraction (a local ngspice run of all sixteen codes) stepped by 2.22 to 2.53 % against 3.42 % for the schematic, with range_down 18.1 % and range_up 17.5 %.

In that array the off state of a cell, two units in series, stays on the ramp, so the step can be at most 1/(22.5 + 15 m) of the ramp, where m is the middle node's parasitic over a unit. The drawn cell gives m near 0.35, which caps the step at 3.6 % even with nothing else on the ramp. The array was therefore changed so that an off cell floats at its bottom plate and leaves only a junction residue, and a base capacitor sets the ratio of step to ramp. The row layout and the shields make the residue equal in every cell, which the three-row layouts could not.

## Sizing
With the base at 2.5 um the trim bench at tt (local run, kick present) stepped by at most 3.42 % with a range of 25.4 / 25.2 %. The comparator's turn-on kick shortens every pulse by a fixed 1.8 ns at tt, vin 2.4 V (see the note on Ton at ff_hot), so removing it lowers every relative step by about 4 %. No one base satisfies trim_step with the kick and trim_up without it. The unit was set to 2.43 um and the base to 2.1 um for the kick-free comparator. The base is the fine adjustment once the comparator is final: 1 fF on it moves every relative step by about 0.7 %.
