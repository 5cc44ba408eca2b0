# A pulse soon after another, and the comparator's bias pin

## Failure
A pulse triggered a few nanoseconds after the previous one ended was longer than a lone pulse. The issue reported +5.03 % at tt, vin 1.7 V, code 8, against ton_typ's ±5 %, on the earlier trim array. The row review_ton_retrig (benches/retrig_ton.sp: a pulse from the operating point, then a second trigger gap ns after the first pulse's out falls) was written first, and on the tree of commit 0aab1c5 it gave, as first pulse / worst second pulse (`signoff sim signoff/bort.toml retrig_ton --corner tt`, extracted core):

| vin | first | worst second | gap |
|---|---|---|---|
| 1.7 V | +1.50 % | +4.19 % | 7 ns |
| 2.4 V | +0.43 % | +2.49 % | 7 ns |
| 3.6 V | −0.08 % | +0.96 % | 10 ns |

The row was met, with 0.8 points left at vin 1.7 V. At vin 3.6 V a trigger 5 ns after out falls comes before ready at tt and is dropped, which review_retrigger expects, so that vin is held from 7 ns in a row of its own (review_ton_retrig_fast).

## Cause
The same run at vin 1.7 V and a 7 ns gap was rerun by hand from its folder with the comparator's nodes written out. Aligned at comp_en's rise:

| node | first pulse | second pulse |
|---|---|---|
| icomp before the rise | 1.244 V | 1.195 V |
| tail before the rise | 0.13 V | 0.40 V |
| top before the rise | 1.24 V | 1.47 V |
| ramp 50 to 100 ns in | | 11 to 13 mV lower |

At turn-off the tail switch lets top fall from 1.78 to about 1.46 V, and icomp fell with it from 1.247 to 1.185 V, 62 mV, through the gates of the tail, boost and connect sources and through the wiring beside its track. It recovered at about 1 mV/ns, the bias diode's 14 uS on about 600 fF. The tail floated after turn-off and drained through the pair for hundreds of nanoseconds. A second pulse therefore started with a stronger tail and from a higher tail, and its input drew more charge from the ramp.

## Attempts
Local runs of the whole circuit on copies of the extracted netlist, tt, vin 1.7 V, a 7 ns gap, devices added or capacitors deleted in the comparator's extraction. History is the second pulse's error less the first's.

| change | first pulse | history | icomp at turn-off |
|---|---|---|---|
| as drawn | +1.50 % | 2.70 points | −62 mV |
| tail grounded while off (nmos 0.42/0.15 on enb) | +1.00 % | 1.32 | −62 mV |
| as above, extracted capacitors from icomp to every net but vdd and vss deleted | +1.50 % | 0.38 | −28 mV |
| tail and boost sources on vdd, switches in their drains | +5.33 % | 2.74 | |
| as above, with the tail grounded | +4.57 % | 2.02 | −35 mV |
| as above, capacitors of icomp deleted | +5.95 % | −0.38 | +1 mV |
| as above, connect source drain-switched too | +3.45 % | −0.02 | +5 mV |
| tail grounded, 10 / 20 / 30 fF from enb to icomp | +2.73 / +4.32 / +5.74 % | 0.14 / −1.08 / −2.31 | |
| tail grounded, 300 fF from icomp to vdd | +1.69 % | 0.51 | |

At a 40 ns gap the drawn comparator gave 1.40 points and the grounded tail 0.49. The drain switches removed the kick of the sources but moved the first pulse by 2 to 4 points, and the capacitor from enb cancelled the turn-off kick only by adding one of the other sign at turn-on. The wiring was half of the kick and needed no new device.

## Fix
xmc3 grounds the tail while the comparator is off, and layout/bort_comp.tcl gives icomp the track next to the pmos row with vdd on the next one, so no switching net runs beside it. icomp's extracted coupling to switching nets fell from 17.3 to 6.4 fF (`signoff extract signoff/bort.toml bort_comp`):

| net | before, fF | now, fF |
|---|---|---|
| top | 7.70 | 2.98 |
| conn | 2.73 | 0.05 |
| tail | 2.47 | 1.54 |
| nb | 1.64 | 1.02 |
| enb, tc, ed1, en, connb, ed2 | 2.72 | 0.84 |

What remains on top, tail and nb lies mostly inside the source devices, between their gates and their source and drain strips. The extra tracks grow the cell from 2659 to 2870 um² (bort_comp.area_um2 of `signoff run signoff/bort_comp.toml --only drc,lvs`). With the series resistor and generator still as before, `signoff sim signoff/bort.toml BENCH` on the extraction, with BENCH retrig_ton (tt), history, comp_history, comp_start and comp_delay (tt, ss_cold, ff_hot) and power (tt, vin 3.6 V), gave:

| figure | before | now |
|---|---|---|
| review_ton_retrig, worst, vin 1.7 V (tt) | +4.19 % | +2.00 % |
| review_ton_history, vin 1.7 V, tt / ss_cold / ff_hot | 1.45 / 0.55 / 1.12 % | 0.29 / 0.14 / 0.38 % |
| review_comp_history, tt / ss_cold / ff_hot | −81 / −53 / −101 ps | −28 / −18 / −39 ps |
| comp_ready, tt / ss_cold / ff_hot | 8.09 / 10.33 / 7.23 ns | 7.30 / 9.63 / 6.46 ns |
| delay_fast_ns, tt / ss_cold / ff_hot | 1.67 / 2.62 / 1.20 ns | 1.65 / 2.63 / 1.13 ns |
| iavg, tt, vin 3.6 V | 38.89 uA | 39.32 uA |

The tail's charge, lost to ground at each pulse, costs 0.4 uA of iavg.

## Recentring
Without the history, the pulses of the trim bench, 600 ns apart, came out 0.39 to 0.48 ns shorter at tt (0.19 to 0.25 ns at ss_cold, 0.30 to 0.41 ns at ff_hot). Code 8 had been 0.28 ns longer in that train than alone at tt, so part of the old trim margin was the history itself. trim_step rose to 3.525 % at tt against 3.5 %, and the tilt to 3.79 points at ff_hot. The calibration was taken back with the project's three knobs, each figure from `signoff sim signoff/bort.toml trim --corner tt,ss_cold,ff_hot` at vin 2.4 V or `ton_tilt --corner tt,ss_cold,ff_hot --samples 0` on the extraction, except the line marked local, which ran the trim deck by hand on a netlist with the chain and segments edited in:

| legs | centring chain | segments | step at tt | range up at ff_hot | tilt tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| 4.4 um | none | 78.0 um | 3.525 % | 25.58 % | 2.22 / 2.36 / 3.79 |
| 3.9 um | none | 78.0 um | 3.547 % | | 1.42 / 3.07 / 3.00 |
| 3.9 um | three units, not drawn (local) | 76.6 um | 3.474 % | 25.23 % | |
| 3.9 um | four units, drawn | 76.3 um | 3.457 % | 25.06 % | 1.82 / 2.61 / 3.31 |
| 3.65 um | four units, drawn | 76.3 um | 3.456 % | 25.12 % | 1.42 / 2.98 / 2.91 |

Drawn, the chain of three added 4.9 fF to the cell at code 8 (135.5 to 140.4 fF at tt, `signoff sim signoff/bort_ramp.toml ramp_cap`), 1.8 fF more than its units, and with 76.6 um segments the lone pulse read +2.33 / +1.26 / +0.49 % at vin 1.7 / 2.4 / 3.6 V (retrig_ton's first pulse at tt) against +1.42 / +0.52 / −0.01 % with 3.9 um legs alone. It was replaced by four units (4.4 fF) and the segments shortened to 76.3 um. The legs balance the tilt between ss_cold and ff_hot as before, and a shorter leg raises the step's ratio a little. The chain sits in the array's spare slot, joined to the cap line on metal4 along the route a cell's switch takes, and needs no switch.

With the last line, the trim margins are 0.044 points of step at tt and 0.12 points of range at ff_hot, against 0.025 and 0.21 before, and the tilt's worst is 2.98 points at ss_cold against 2.82.

## Figures of the sign-off run
`bash .ci/run` on a fresh clone of commit ecff851 (extracted core):

| row | figure |
|---|---|
| review_ton_retrig, first pulse / worst, vin 1.7 V | +1.79 / +2.55 % (7 ns) |
| review_ton_retrig, first pulse / worst, vin 2.4 V | +0.88 / +1.38 % (10 ns) |
| review_ton_retrig_fast, first pulse / worst, vin 3.6 V | +0.37 / +0.47 % (12 ns) |
| review_ton_history, tt / ss_cold / ff_hot, vin 1.7 V | 0.28 / 0.14 / 0.37 % |
| review_comp_history, tt / ss_cold / ff_hot | −27.9 / −18.4 / −39.4 ps |
| comp_ready, tt / ss_cold / ff_hot | 7.30 / 9.63 / 6.46 ns |
| ton_typ, vin 1.7 / 2.4 / 3.6 V | +1.79 / +0.88 / +0.37 % |
| review_ton_tilt, tt / ss_cold / ff_hot | 1.42 / 2.98 / 2.91 points |
| trim_step, tt / ss_cold / ff_hot | 3.456 / 3.406 / 3.385 % |
| trim_up, tt / ss_cold / ff_hot | 25.68 / 25.21 / 25.12 % |
| iavg, iidle | 39.75 uA, 18.67 uA |
| review_ramp_kick, worst | −15.9 mV at tt, vin 3.6 V (−28.0 mV at ff_hot before) |
| review_ramp_start, worst | −4.67 mV at ff_hot, vin 1.7 V (4.56 mV at ff_hot, vin 3.6 V before) |

At vin 1.7 V a second pulse 7 ns after the first adds 0.76 points to it, against 2.70 points before the repair. iavg keeps 0.25 uA under its 40 uA: 0.43 uA came with the grounded tail and 0.43 uA with the recentring. review_sigma_low read 2.40 % at vin 1.7 V against 2.91 % before; the added devices in the array and the comparator move every later block's fixed-seed draw, as the trim array's note describes, so this says nothing of the comparator's own mismatch.
