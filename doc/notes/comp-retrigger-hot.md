# A pulse soon after another, hot at low vdd

## Failure
At 85 C with vdd 1.62 V and slow or typical transistors, a trigger 8 to 24 ns after a pulse ended gave a pulse of 3 to 5 ns. The rows review_ton_retrig_trim and review_retrig_short (tt, ss_cold, ff_hot) and cross_ton_retrig and cross_retrig_short (ss_hot_high, ss_hot_low and tt_hot_lowvdd) were written first. Their bench, retrig_trim (`tclsh scripts/pulses_trim.tcl retrig`), solves the corner's code at vin 2.4 V, fires a lone pulse, then a second trigger 8, 12, 16, 20, 24 or 28 ns after out falls. On the tree before the repair, `signoff sim signoff/bort_cross_drawn.toml retrig_trim` (extracted core) gave, for the second pulse at each gap:

| crossing | vin | code | lone pulse | 8 ns | 12 ns | 16 ns | 20 ns | 24 ns | 28 ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 1.7 V | 1 | −1.70 % | 3.43 ns | 3.60 ns | 3.72 ns | 3.85 ns | −1.10 % | −1.17 % |
| ss_hot_high | 2.4 V | 1 | −1.31 % | dropped | 4.54 ns | 4.65 ns | 4.76 ns | −0.89 % | −0.94 % |
| ss_hot_low | 1.7 V | 14 | +1.15 % | 3.43 ns | 3.60 ns | 3.72 ns | 3.85 ns | +1.60 % | +1.54 % |
| ss_hot_low | 2.4 V | 14 | +0.08 % | dropped | 4.54 ns | 4.64 ns | 4.76 ns | +0.42 % | +0.40 % |
| tt_hot_lowvdd | 1.7 V | 6 | +0.16 % | 3.47 ns | 3.65 ns | +0.92 % | +0.81 % | +0.75 % | +0.67 % |
| tt_hot_lowvdd | 2.4 V | 6 | −0.37 % | 4.21 ns | 4.51 ns | +0.18 % | +0.08 % | +0.04 % | +0.02 % |

At tt, ss_cold and ff_hot every second pulse was whole, within +2.55 % (`signoff sim signoff/bort.toml retrig_trim --corner tt,ss_cold,ff_hot`). The short pulses still reach vin less 50 mV, so only the width rows miss.

## Cause
A failing pair of the retrig_ton deck at ss_hot_high's conditions (`signoff sim signoff/bort.toml retrig_ton --corner ss_cold --at temp=85 --at vin=1.7 --at gap=16`, code 8, a lone pulse of 144.31 ns and a second of 3.70 ns) was rerun by hand from its folder with the comparator's nodes written out, 4 ns after comp_en rises:

| node | first pulse | second pulse |
|---|---|---|
| nb before comp_en | 0.24 V | 0.63 V |
| d1 | 0.60 V | 0.69 V |
| d2 | 0.49 V | 0.64 V |
| o | 1.26 V | 0.89 V |

While the gate is held at ground, the tail feeds d1 and the boost feeds d2, so d1 must lead d2 until the connect. The boost switch ties nb to d2, which is grounded while off, but as a pmos it lets nb fall only to about a threshold. A few ns after a pulse nb still held 0.63 V, and its charge lifted d2 early while the tail, grounded while off, was still charging. d2 came within 50 mV of d1, the self-biased stage took o down to the level of its bias, and the output tripped at the connect while the ramp stood at 60 mV. After a longer off time nb had leaked further and the pulse survived.

## Attempts
One change was tried, on a copy of the extracted netlist with a device line added to the comparator, and run by hand from the retrig_ton folders of the runs above (code 8):

| case | before | nb grounded while off |
|---|---|---|
| ss_hot_high's conditions, vin 1.7 V, lone pulse | 144.31 ns | 144.23 ns |
| the same, second pulse at 8 / 16 / 24 / 28 / 64 ns | 3.42 / 3.70 ns, then whole | 144.89 / 145.10 / 144.89 / 144.80 / 144.40 ns |
| tt at 85 C and 1.62 V, vin 1.7 V, second pulse at 8 / 12 / 16 ns | 3.44 / 3.61 ns, then whole | 120.45 / 120.40 / 120.27 ns |
| tt, vin 1.7 / 2.4 / 3.6 V, lone pulse | 112.99 / 46.66 / 23.21 ns | 112.92 / 46.64 / 23.20 ns |

With nb grounded, o stayed above 1.2 V up to the connect in both pulses of the failing pair, and d1 led d2 by 0.1 V there.

## Fix
xmc4, a minimum nmos on enb, grounds nb while the comparator is off, as xmc3 grounds the tail, so every pulse starts its boost from the same state. It sits in the nmos row beside xmc3. The track assignment of layout/bort_comp.tcl placed o and out on other tracks of the lower channel, the pmos row moved down, and the cell shrank from 2870 to 2718 um² (bort_comp.area_um2 of `signoff run signoff/bort_comp.toml --only drc,lvs`, DRC and LVS clean). icomp's extracted coupling to switching nets stays at 6.4 fF.

`signoff sim signoff/bort.toml BENCH --corner tt,ss_cold,ff_hot` and `signoff sim signoff/bort_cross_drawn.toml retrig_trim` on the new extraction, against the CI run of commit ecff851 (the earlier drawing):

| figure | before | now |
|---|---|---|
| cross_ton_retrig, worst | −96.91 % (ss_hot_low, vin 1.7 V) | −1.61 % (ss_hot_high, vin 1.7 V) |
| review_ton_retrig_trim, worst | +2.54 % (tt, vin 1.7 V, this bench on the earlier drawing) | +2.20 % (ff_hot, vin 1.7 V) |
| review_ton_retrig, worst, tt | +2.55 % | +2.21 % |
| ton_typ, vin 1.7 / 2.4 / 3.6 V | +1.79 / +0.88 / +0.37 % | +1.48 / +0.50 / −0.11 % |
| trim_step, tt / ss_cold / ff_hot | 3.456 / 3.406 / 3.385 % | 3.473 / 3.416 / 3.394 % |
| trim_up, tt / ss_cold / ff_hot | 25.68 / 25.21 / 25.12 % | 25.78 / 25.30 / 25.17 % |
| review_ton_tilt, tt / ss_cold / ff_hot | 1.42 / 2.98 / 2.91 points | 1.59 / 2.76 / 2.98 points |
| comp_ready, tt / ss_cold / ff_hot | 7.30 / 9.63 / 6.46 ns | 7.39 / 9.76 / 6.51 ns |
| delay_fast_ns, tt / ss_cold / ff_hot | 1.65 / 2.63 / 1.13 ns | 1.60 / 2.54 / 1.11 ns |
| review_ton_history, vin 1.7 V, tt / ss_cold / ff_hot | 0.28 / 0.14 / 0.37 % | 0.22 / 0.08 / 0.37 % |
| iavg, iidle (tt, vin 3.6 V) | 39.75, 18.67 uA | 39.51, 18.67 uA |
| review_sigma_low | 2.40 % | 2.21 % |

The CI run of commit a23308b (`bash .ci/run` on a fresh clone) gave the same figures in every row of the table.

A second pulse at ss_hot_high's conditions, vin 1.7 V, code 8, 32 / 64 / 128 ns after the first ended came out 0.49 / 0.17 / 0.03 ns longer than a lone one (the retrig_ton deck rerun by hand on the new extraction). The tail and boost now start from ground after any off time, and what is left of the history is the bias node's recovery.

## Power-up bench step
With the new drawing, case_powerup read one pulse wrong at tt and one at ff_hot: the first pulse after vdd settled came out 2.16 % short at tt. The power-up deck ran with a largest step of 1 ns and the default trtol. Rerun by hand from the tt folder, the first pulse against the settled one read:

| run | first pulse | settled | worst against settled | time |
|---|---|---|---|---|
| 1 ns | 45.258 ns | 46.256 ns | −2.157 % | 49 s |
| 500 ps | 46.487 ns | 46.314 ns | +0.373 % | 98 s |
| 250 ps | 46.506 ns | 46.515 ns | −0.019 % | 177 s |
| 100 ps | 46.482 ns | 46.485 ns | −0.007 % | 443 s |
| 1 ns, trtol=1 | 46.470 ns | 46.443 ns | +0.058 % | 48 s |

The 1 ns run had moved the falling edge by exactly one step. benches/powerup.sp keeps its 1 ns step with trtol=1, which refines the steps at the edges only, and every case_powerup row holds again (`signoff sim signoff/bort.toml powerup`: 0 wrong pulses, longest +0.222 % at ff_hot). A CI run at 250 ps held them too, but its twelve power-up runs took 2428 s of CPU and the sign-off 34 min.
