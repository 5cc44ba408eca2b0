# Ton over vin and the series resistor in the ramp

## Design
The delay from the ramp's crossing to out falling (comparator, latch and driver, less the start path) is a fixed time of about 2.5 ns at tt, which is 2.2 % of Ton at vin 1.7 V and 10.7 % at 3.6 V. No trim code can remove it. bort_ramp therefore puts a res_high_po_0p35 resistor Rs between its port ramp, which the mirror and the comparator see, and the array's node cap. The ramp leads cap by the drop across Rs, so the comparator reaches vref a fixed time early. Rs follows the generator's resistor over the corners, and the code that a corner solves brings R·C and the advance back to nominal together.

| item | value |
|---|---|
| Rs | four legs of 3.65 um, 0.35 um wide (18.4 kOhm at tt, an operating point of the four legs alone, local run; 21.4 kOhm at 4.4 um, 27.7 kOhm at 6 um) |
| advance at tt | about 2 ns, about 2.3 um of each leg a nanosecond: the tilt at tt fell 2.47 points, 0.70 ns over vin 1.7 to 3.6 V, as the legs went from 6.0 to 4.4 um (ton and ton_tilt runs below), and the advance scales with Rs |
| reset | on the tap between the third and fourth legs |

The leg length is the one number to retune once the comparator changes. It is set in cells/bort_ramp_netlist.tcl and in layout/bort_ramp.tcl, and both must agree.

The reset holds the tap, not the ramp and not cap. While the reset is closed, the mirror current flows through the first three legs, so the ramp sits three quarters of I·Rs above cap. Once released, the current divides between the ramp's own capacitance (the comparator, the mirror and wiring) and the array, and the drop across Rs settles near the same fraction. The array discharges through the last leg, which adds about 1 ns to its time constant against about 10 ns before ready.

## Failure
`signoff sim signoff/bort.toml ton_trim --corner C --at vin=1.7,2.0,2.4,3.0,3.6` on the extracted core had fitted the errors to a delay of 2.48 ns at tt, 3.66 ns at ss_cold and 1.97 ns at ff_hot. The spread of ton_err_pct over the five vin values was 7.7 points at tt, 12.2 at ss_cold and 6.1 at ff_hot. ton_typ read -4.69, -2.07 and +3.16 % at vin 1.7, 2.4 and 3.6 V (`signoff sim signoff/bort.toml ton --corner tt --at vin=1.7,2.4,3.6`, extracted core).

## Steps
Every figure below is from the extracted bort_ramp, bort_gen and bort_comp, with bort_ctl and bort_drv schematic.

Bench ton at code 8 (`signoff sim signoff/bort.toml ton --corner C --at vin=...`):

| layout | corner | ton_err_pct, vin 1.7 / 2.0 / 2.4 / 3.0 / 3.6 V | spread |
|---|---|---|---|
| no Rs (before) | tt | -4.69 / / -2.07 / / +3.16 | 7.85 |
| two legs of 10 um, reset on cap | tt | -4.37 / / -4.48 / / -3.89 | 0.59 |
| two legs of 12.8 um, reset on cap | tt | -4.75 / / -5.55 / / -6.14 | 1.39 |
| two legs of 12.8 um, reset on cap | ss_cold | 11.33 / 11.23 / 11.37 / 11.66 / 11.96 | 0.73 |
| two legs of 12.8 um, reset on cap | ff_hot | -17.56 / -17.87 / -18.09 / -18.27 / -18.39 | 0.82 |

From 10 to 12.8 um a leg the pulse shortened by 0.42 ns at 1.7 V and 0.52 ns at 3.6 V. At tt the advance then slightly exceeds the end path and at ss_cold it falls short of it, so the resistor sits between the corners' delays.

The advance shortened code 8 by about 5 % at tt. Re-centring with the array alone hits the window between trim_step (at most 3.5 %) and trim_up (at least 25 %), which is about 2 % wide in the ratio of step to Ton. The series resistor also shrinks every step by about 1.5 % for each 2 um of leg, because each unit adds to the advance as well as to the ramp. A wider unit sets the step and a small fixed capacitance sets code 8. Full trim bench (`signoff sim signoff/bort.toml trim --corner tt`, vin 2.4 V) and, marked local, the same deck run by hand on codes 0, 3, 4, 7, 8 and 15 with the cell's extraction spliced in (code 3 to 4 gave the largest step in every full run):

| unit w | base | legs | run | Ton code 8 | range_down_pct | range_up_pct | step_max_pct |
|---|---|---|---|---|---|---|---|
| 2.52 | none | 2 x 12.8 | full | 43.68 ns | 24.37 | 24.11 | 3.30 |
| 2.74 | none | 2 x 12.0 | local | 45.53 ns | 25.82 | 25.57 | 3.50 |
| 2.76 | a sixteenth cell held off | 2 x 12.0 | local | 46.86 ns | 25.33 | 25.08 | 3.43 |
| 2.76 | a sixteenth cell held off | 2 x 14.0 | local | 46.46 ns | 25.17 | 24.92 | 3.40 |
| 2.76 | kept unit | 2 x 12.0 | local | 46.09 ns | 25.72 | 25.47 | 3.48 |
| 2.74 | kept unit | 2 x 12.0 | full | 45.93 ns | 25.60 | 25.34 | 3.47 |
| 2.74 | kept unit | 4 x 6.0, tap | full | 46.30 ns | 25.17 | 24.93 | 3.41 |

A square unit above 2.6 um, or a unit longer than 2.6 um in l, makes the plate's metal3 wider than 3 um in both directions and fails the wide-metal spacing to the shields (m3.3cd, met3.3d at 2.52 x 2.80 um). Widening in w alone passes, because the plate is already wider than 3 um in that direction. A longer leg lowers code 8 and the step nearly alike, so it does not move the ratio.

## The start of the ramp
With the reset on cap, the whole mirror current ran through Rs while the reset was closed, so the ramp sat I·Rs above cap. After release the drop across Rs fell toward its running value, and cap rose early. review_ramp_start, read on cap, then gave -1.49 / +1.19 / +5.43 mV at tt (vin 1.7 / 2.4 / 3.6 V), -0.63 / +0.89 at ss_cold and -3.02 / +7.32 at ff_hot (vin 1.7 / 3.6 V), against ±5 mV. Local runs of the tt ton decks with the extracted cell edited:

| change | ramp_dev_mv, vin 1.7 / 3.6 V | ton_ns, vin 1.7 / 3.6 V |
|---|---|---|
| none | -1.49 / +5.43 | 111.25 / 22.79 |
| an nfet on rst across the first quarter of Rs | -6.54 / -0.83 | 112.93 / 23.10 |
| the same across the first eighth | -6.42 / +0.10 | 112.89 / 23.06 |
| reset on a tap at three quarters of Rs | -2.52 / +2.18 | 111.04 / 22.79 |
| reset on a tap at seven eighths of Rs | -2.14 / +3.55 | 111.06 / 22.75 |

The bypass switch puts its channel charge on the ramp at release, which costs 5 mV at 1.7 V. The tap at three quarters was drawn. The reset transistor was moved left, so that its riser holds the tap and stops short of the array's join.

## Result
The figures of the drawn cell (unit 2.78 um, four legs of 6 um, reset on the tap) on the extracted core, except where a row says otherwise:

| figure | run | before | now |
|---|---|---|---|
| ton_err_pct, code 8, vin 1.7 / 2.0 / 2.4 / 3.0 / 3.6 V | `signoff sim signoff/bort.toml ton --corner tt --at vin=1.7,2.0,2.4,3.0,3.6` | -4.69 / / -2.07 / / +3.16 | +1.84 / +1.26 / +0.77 / +0.22 / -0.24 |
| ton_err_pct, code 13, same vin | `signoff sim signoff/bort.toml ton_trim --corner ff_hot --at vin=1.7,2.0,2.4,3.0,3.6 --samples 0` | spread 6.1 | +0.78 / -0.04 / -0.91 / -2.01 / -3.03 |
| ton_err_pct, code 4, same vin, unit 2.74 um | the same at ss_cold | spread 12.2 | -0.66 / -0.31 / +0.37 / +1.45 / +2.54 |
| range_down_pct / range_up_pct / step_max_pct | `signoff sim signoff/bort.toml trim --corner tt --at vin=2.4` | 25.81 / 25.65 / 3.49 | 25.40 / 25.17 / 3.44 |
| review_ramp_start, vin 1.7 / 3.6 V | bench ton, tt | -2.42 / +3.73 (on the ramp) | -2.73 / +1.68 (on cap) |
| ramp_cap_code8, tt / ss_cold / ff_hot | `signoff run signoff/bort_ramp.toml` | | 123.4 / 136.9 / 111.3 fF |

The spread of ton_err_pct over vin is 2.1 points at tt (code 8, which the trim search solves there within a step), 3.2 at ss_cold and 3.8 at ff_hot. ss_cold was run one unit width earlier (2.74 um), which moves its code-4 pulse by about 1 % and its spread by far less. ff_hot is over-advanced and ss_cold under-advanced, so a shorter leg trades one against the other, and a spread of the end path over the corners below about 1.2 ns would bring both under 2 points. One nanosecond of residual delay is about 3.4 points between vin 1.7 and 3.6 V.

The intercept row is still open, and its figure is larger than before (note on the ramp intercept and the comparator's turn-on). The planted layout fault still applies to the script, and ties the shields to the tap.

## Legs with the chained array
The array of chained trim cells (see the note on the trim range at the corners) has more capacitance behind Rs, and with 6 um legs it tilted Ton by 4.09 points over vin 1.7 to 3.6 V at tt, code 8 (`signoff sim signoff/bort.toml ton --corner tt`, extracted core, segments of 78.9 um). With shorter legs, `signoff sim signoff/bort.toml ton_tilt --corner tt,ss_cold,ff_hot`, extracted core:

| legs | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 x 5.1 um | 2.68 | 1.86 | 4.01 |
| 4 x 4.4 um | 1.62 | 2.79 | 2.91 |

The advance exceeds the end path at tt and ff_hot and falls short of it at ss_cold, and 4.4 um balances the two ends.

The comparator's repair for a pulse soon after another (see that note) shortened the end path, and with it the legs went to 3.65 um, with the centring chain and 76.3 um segments:

| legs | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 x 4.4 um, repaired comparator | 2.22 | 2.36 | 3.79 |
| 4 x 3.9 um | 1.42 | 3.07 | 3.00 |
| 4 x 3.65 um, centring chain | 1.42 | 2.98 | 2.91 |
