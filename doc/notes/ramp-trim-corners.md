# Trim range and step at ss_cold and ff_hot

## Failure
The trim bench fires the sixteen codes in one transient after en has risen and the hold-off has run, each pulse 600 ns after the last, at vin 2.4 V. On the array of fifteen bottom-switched unit pairs (commit 00d3b58), `signoff sim signoff/bort.toml trim --corner tt,ss_cold,ff_hot --at vin=2.4` on the extracted core gave:

| corner | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|
| tt | 25.10 | 24.91 | 3.418 |
| ss_cold | 28.78 | 28.45 | 3.889 |
| ff_hot | 20.78 | 20.61 | 2.829 |

Limits: range at least 25 %, step at most 3.5 %. Lone pulses from the operating point, as the bench fired them before, gave 25.22 / 25.05 / 3.423 % at tt.

## Cause
A step was MIM alone, while about half of the ramp was not: the comparator's input, the mirror's output, the array's wiring and the off cells' residue. The step's share of the ramp therefore followed the capacitor corner, which is high at ss_cold and low at ff_hot. Range and step leave a window only 5 % wide (7.5 steps of 3.33 % against 3.5 %), and a binary array's range can never exceed 7.5 of its largest steps, so the share must hold within about ±2 % over the corners and the steps must be equal within about 0.5 %.

The parts were separated in local runs of a capacitance deck (bort_ramp and bort_comp from the extraction, an ideal 1.62 uA into the ramp, the time from release to the comparator's trip for each code, at each corner). The comparator's input was about 32 fF at tt, 4 % less at ss_cold and 18 % more at ff_hot, because its pair is in weak inversion near vref. Removing all 22 fF of the array's wiring from the old extraction moved the step share by +13 / -17 % at ss_cold / ff_hot against +14 / -17 % with it, so less wiring alone could not mend it.

## Attempts
1. MIM steps, more MIM on the ramp. The kit's generator draws no unit under 2 um (9.25 fF), so a step of 5 to 6 fF needs units in series. Local schematic runs of the capacitance deck with a top switch and a chain of two units moved the step share by +2.7 / -6.9 % at ss_cold / ff_hot, and a chain of three with a 0.3 um switch channel by +0.4 / -4.4 %. A chain of three with enough fixed capacitance to balance the corners needed about 20 % more ramp capacitance, and so current, for a step of 3.5 %.
2. Steps with the ramp's own mix. A trim cell that carries fixed and MOS capacitance in the same share as the whole ramp keeps its share over the corners. The switch's channel and the node s supply the fixed part; they held ss_cold but left ff_hot 3 % low, because nothing in the step rose with the comparator's input. A small lvt nfet gate on s, in weak inversion as the comparator's pair is, brought ss_cold and ff_hot within 1.2 and 2.3 % of tt.
3. The first drawing of that array put rows of cells 1.2 um apart. Cells in neighbouring rows coupled: the step of bit 0 was 9 % smaller with bit 2 on, since a neighbour that moves with the ramp no longer loads it. Rows went to 5.2 um with shields on m3 and m4 between them, which brought the coupling between cells from 0.13 to 0.006 fF.
4. The gate of each switch reached its trim line by a jog whose length depended on the bit, so the cells of each bit differed by about 0.13 % from the next bit's, and the step from code 7 to 8 read -5.5 % and, with the trim lines carried past the top row, +2.2 % against the others. The jog now runs past every line, and the cells agree within 0.02 %.

## Fix
Each trim cell is a switch from cap to s (0.42/0.15), an lvt gate on s (0.42/0.31) and a chain of four 2 um units from s to ground, with a keeper on each chain node. Six 2 um units form the base. The ramp grew by about 7 %, so the generator's segments went from 84.4 to 78.0 um, and the series resistor's legs went from 6.0 to 4.4 um, because the larger array had raised the advance and tilted Ton over vin (see the note on Ton over vin and the series resistor).

Trim bench, extracted core, CI run of commit a5ed451 (`bash .ci/run` on a fresh clone):

| corner | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|
| tt | 26.01 | 25.90 | 3.475 |
| ss_cold | 25.78 | 25.60 | 3.450 |
| ff_hot | 25.32 | 25.21 | 3.400 |

The margins are 0.7 % of step at tt and 0.8 % of range at ff_hot. The capacitance deck at the crossings of bort_cross_drawn.toml (local runs, comparator trip, no end path) gives a range of 25.8 to 26.9 % and steps of 3.46 to 3.60 % where the old array gave 21.3 to 30.2 % and 2.89 to 4.05 %. The lowest is ff at 85 C with resistor and capacitor high, 3.6 % under tt, which the end path would take to about 25.0 % of range.

The comparator's repair for a pulse soon after another took the pulse history out of this train and shortened its pulses by 0.2 to 0.5 ns, which raised the step at tt to 3.525 %. The array now also holds a centring chain of four units, always on, with legs of 3.65 um and segments of 76.3 um (see that note). `signoff sim signoff/bort.toml trim --corner tt,ss_cold,ff_hot --at vin=2.4` on the extraction gives:

| corner | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|
| tt | 25.81 | 25.68 | 3.456 |
| ss_cold | 25.38 | 25.21 | 3.406 |
| ff_hot | 25.22 | 25.12 | 3.385 |

The array costs about 1 uA of idle current: iidle 18.39 uA and iavg 38.89 uA at tt, vin 3.6 V in the same run, against 17.42 and 38.54 uA before.

## Mismatch
In the same run review_sigma_low read 2.914 % at vin 1.7 V (ton_sigma 2.914 / 2.069 % at 1.7 / 3.6 V), against 2.28 % before. The top cell places the array ahead of the comparator, the control block and the driver, so the larger array shifts every fixed-seed sample of those blocks to a new draw. In a local copy of the top cell with the array placed last, which holds the other blocks' draws, seeds 1 to 30 at tt, vin 1.7 V, code 8 gave 2.53 % with the new array and 2.51 % with the old one, sample for sample within 0.2 % of a common ratio of 1.073. The array adds no measurable mismatch; the draw does, and three samples of the new one (6, 9 and 27, 5 to 9 % over the mean at 1.7 V and about 5 % at 3.6 V) set the figure. review_sigma_low is on the pending list.
