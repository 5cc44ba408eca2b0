# Ramp array on the extracted layout

## Design
bort_ramp is drawn by layout/bort_ramp.tcl from the kit's MIM, nfet and res_high_po generators. Fifteen trim cells of four 2 um units in series lie two to a row, eight rows, on either side of a spine. The spine holds each row's two switches next to the cap line at its centre, the four trim lines on each side (joined below the array) and, for each cell, the stack that takes the first unit's top plate down to the switch. Each chain starts at the spine and ends at a dummy column. The lvt gate of each cell lies under its first unit, and each chain node's keeper under the unit whose bottom plate it keeps. Rows are 5.2 um apart with a vss shield on m3 and m4 between them, kept 1.25 um from the plates and 1.45 um from every capm. The six base units take the row under the cells, their top plates dropping to a cap bus below the row, and rows of dummies close the array at the top and bottom. The spare slot beside the cells holds the centring chain, four units in series with their keepers and no switch, whose first top plate runs on metal4 along a switch's route to the cap line. The series resistor and the reset lie under the spine.

The nets of one cell and of the ramp, from `signoff extract signoff/bort_ramp.toml bort_ramp` on the drawn cell:

| net | extracted wiring | to vss |
|---|---|---|
| s, each cell | 2.32 fF | 1.07 fF |
| first chain node | 2.93 fF | 1.49 fF |
| second chain node | 2.91 fF | 1.40 fF |
| third chain node | 2.91 fF | 2.15 fF |
| cap | 18.4 fF | 14.1 fF |

The cell alone at code 8 read 135.5 fF at tt, 152.4 fF at ss_cold and 120.7 fF at ff_hot (`signoff sim signoff/bort_ramp.toml ramp_cap --corner tt,ss_cold,ff_hot`), and reads 139.9, 157.4 and 124.7 fF with the centring chain (`signoff run signoff/bort_ramp.toml`), against 98.9 to 122.6 fF for the array before the chained cells; its own row ramp_cap_code8 holds it to 115 to 160 fF, where the old array's row held 90 to 145 fF. Coupling between the nets of two cells is under 0.01 fF. The cells' values agree within 0.02 % (a local run of the extraction with each cell switched on alone, at tt).

## Planted fault
The fault ramp_shield_on_ramp ties the shields between the rows by one via at the spine's centre, onto the cap line, instead of by the stacks to vss at the array's ends. The netlist still matches and DRC passes. The bench ton at tt, vin 2.4 V, on a patched copy after `make layout` (run by hand) gave ton_err_pct +25.7 % against +0.4 % clean.

## Earlier arrays
The array before this one had fifteen bottom-switched unit pairs in one row, 190 um long, whose ramp wiring was 42 fF. Its step followed the capacitor corner (see the note on the trim range at the corners). The notes below are its record.

## Failures on the way
The first layout kept the array of the schematic, a lower unit that the bit's switch shorts, and joined each bit's middle nodes with m2 tracks under three rows of units. The extraction gave 9 to 36 fF on each middle net and up to 21 fF between two of them, and 31 fF of wiring on the ramp. A second layout gave each cell its own switches under its upper unit. Its middle nodes still carried 4.0 to 4.3 fF, depending on the row, 0.27 fF to the cell above or below, and the ramp 30 fF. The whole circuit at tt, vin 2.4 V, with that extraction (a local ngspice run of all sixteen codes) stepped by 2.22 to 2.53 % against 3.42 % for the schematic, with range_down 18.1 % and range_up 17.5 %.

In that array the off state of a cell, two units in series, stays on the ramp, so the step can be at most 1/(22.5 + 15 m) of the ramp, where m is the middle node's parasitic over a unit. The drawn cell gives m near 0.35, which caps the step at 3.6 % even with nothing else on the ramp. The array was therefore changed so that an off cell floats at its bottom plate and leaves only a junction residue, and a base capacitor sets the ratio of step to ramp. The row layout and the shields make the residue equal in every cell, which the three-row layouts could not.

## Sizing
The comparator's turn-on kick shortens every pulse by about 1.7 ns at tt, vin 2.4 V (see the note on Ton at ff_hot), so removing it lowers every relative step by about 4 %. The window between trim_step (at most 3.5 %) and trim_up (at least 25 %, that is 7.5 steps of 3.33 %) is 5 % wide, and the steps differ by about 2 % from one code to the next, so no array meets both rows with the kick and without it. The unit (2.45 um) and the base (2.84 um) are set for the comparator without the kick. The base is the fine adjustment once the comparator is final: 1 fF on it moves every relative step by about 0.7 %, and lseg then re-centres code 8.

The trim bench (`signoff sim signoff/bort.toml trim --corner C --at vin=2.4`) on the extracted cell, with the kick present:

| corner | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|
| tt | 26.46 | 26.29 | 3.56 |
| ss_cold | 28.97 | 28.74 | 3.89 |
| ff_hot | 23.53 | 23.39 | 3.17 |

Scaled by the kick's share of Ton at tt, the tt figures become about 25.5, 25.3 and 3.43 % without the kick. The rows hold at tt only; the other corners are printed by the review_trim rows.

## Retune on the final comparator
With the extracted comparator of its second drawing merged, the unit of 2.45 um and the 2.84 um base gave 21.5 % of range at tt, because the comparator's input (27 fF extracted against 17 fF) and the ramp's wiring (42 fF) add to the fixed capacitance. The unit cannot grow past about 2.6 um, where the plate's metal3 becomes wider than 3 um and takes the wide-metal spacing rule (2.62 and 2.7 um failed DRC). The trim bench at tt, vin 2.4 V, extracted core, with lseg re-centred after each step:

| unit | base | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|---|
| 2.45 um | 2.84 um | 21.53 | 21.38 | 2.90 |
| 2.58 um | 2.0 um | 24.80 | 24.65 | 3.34 |
| 2.6 um | 2.0 um | 25.07 | 24.92 | 3.37 |
| 2.55 um | none | 25.93 | 25.77 | 3.49 |
| 2.52 um | none | 25.51 | 25.34 | 3.43 |

The base plate was removed and the unit set to 2.52 um. The resistor's segments went to 84.4 um, which gives ton_typ of -4.41 / -1.39 / +4.40 % at vin 1.7 / 2.4 / 3.6 V (`signoff sim signoff/bort.toml ton --corner tt`). The cell's own row ramp_cap_code8 was moved to 90 to 145 fF with the base plate's removal (98.9 to 122.6 fF over the corners). ton_corners, from `signoff sim signoff/bort.toml ton_trim --corner C --samples 0` on the extracted core, is met at every corner: code 8 at tt (-4.41 to +4.40 %), code 4 at ss_cold (-5.72 to +7.86 %), code 15 at ff_hot (-1.66 to +5.07 %). The margin at ss_cold, vin 3.6 V, is thin because the extracted comparator's delay is longest there.
