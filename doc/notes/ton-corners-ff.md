# Ton at ff_hot with the trim at its top code

## Failure
The ton_trim bench at ff_hot solved code 15, the top of the array, and gave ton_err_pct of -10.24, -9.83, -9.15, -8.01 and -6.78 % at vin 1.7, 2.0, 2.4, 3.0 and 3.6 V, against the specification's ±8 %. At code 8 the same corner ran 25.7 % short at 2.4 V, and ss_cold 30.5 % long. At the crossing ss, 85 C, with the passives low, code 15 gave -12.1 % at 1.7 V. All of this was on the schematic of the series-pair array.

## Cause
Three things add up at ff_hot. The resistor and the MIM units run low together, and a 2.15 um unit spreads -18 to +21 % over the cap corners against -13 to +14 % for a large plate. The comparator's turn-on kick shortens every pulse by a fixed time, which is about 10 % of Ton at ff_hot, 4 % at tt and 1 to 2 % at ss_cold. And the series-pair array kept all of its capacitance in MIM units, 7.5 of them even at code 0, so its whole ramp followed the MIM corner.

## Attempts
1. Resistor only, on the landed array (lseg 93.6 to 92.5 um). Code 15 at ff_hot still gave -11.25 % at 1.7 V with the kick (local run of the schematic). Without the kick it would have closed, but the trim rows then sat within 0.1 % of their limits.
2. Drawing the same array. The extraction cut its step to 2.35 % and made it uneven, so the array was rebuilt (note on the ramp array on the extracted layout).
3. Floating-bottom unit pairs with a base plate. An off cell leaves only a junction residue, so most of the untrimmed ramp is now transistor and wiring capacitance, which does not follow the MIM corner. The trim covers about 3 % more at both ends than before. A reset switch 1.5 um long flattened Ton over vin but put its charge on the ramp, and was dropped (note on the charge on the ramp at release).

## Result
Bench ton_trim (`signoff sim signoff/bort.toml ton_trim --corner C --samples 0`) on the extracted bort_ramp, the other blocks schematic, with the comparator's kick still present:

| corner | code | ton_err_pct at vin 1.7 / 2.0 / 2.4 / 3.0 / 3.6 V |
|---|---|---|
| tt | 9 | -0.81 / -0.14 / +0.96 / +2.74 / +4.57 |
| ss_cold | 3 | -5.26 / -3.79 / -1.69 / +1.47 / +4.58 |
| ff_hot | 15 | -5.78 / -5.37 / -4.67 / -3.49 / -2.23 |

ton_typ (bench ton, tt, code 8) gives -4.24, -2.43 and +1.22 % at 1.7, 2.4 and 3.6 V.

The kick was read as the difference between the ramp's intercept with the comparator on the ramp and with its input moved to ground (local runs of the whole circuit with the extracted cell at vin 2.4 V and the corner's code): 18.6 mV or 1.68 ns at tt (3.7 % of Ton), 41.6 mV or 4.00 ns at ff_hot (9.1 %), and 7.3 mV or 0.62 ns at ss_cold (1.4 %). With the comparator off the ramp, the intercept is -3.5 to -4.1 mV at all three corners. Without the kick, ff_hot is expected to solve code 13 or 14 within about ±2 %, ss_cold code 3 between about -4 and +6 %, and ton_typ between about 0 and +4.2 %. These are estimates from the kick's share of Ton, not runs with a comparator that has no kick.

The crossing ss, 85 C, vdd 1.62 V, passives low, with code 15 and the kick present (local run, extracted cell) gave -7.73, -5.63 and -1.08 % at 1.7, 2.4 and 3.6 V.
