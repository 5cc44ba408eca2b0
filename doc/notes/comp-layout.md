# Comparator layout and its extraction

## Layout
layout/bort_comp.tcl places the kit's MOS generators in two rows, nmos below and pmos above, each device in its own guard ring and the rings abutted. One n-well is painted under the whole pmos row. The input pair is drawn as four 8/0.35 halves in the order dummy, M1, M2, M2, M1, dummy, and the load diodes as four 1.2/1.2 halves in the same order with their own dummies, so each device's centroid sits at the centre of its group. The tail source is two 8/0.5 halves. The second stage's halves stand side by side (mn4, mn3, mn5 and mp4, ms4, mp3, ms5, mp5). Every terminal drops on metal2 into the channel between the rows, gates included, and each net has a metal3 track there, the nmos drops in the lower half of the channel and the pmos drops in the upper half, joined by a metal4 spine. Tracks are shared along the channel by nets whose extents do not overlap, which took the cell from 5519 to 2040 um² and cut the wiring on o from 22 to 13 fF. Every net carries a label on its track.

`signoff run signoff/bort_comp.toml` passes DRC (KLayout and Magic) and LVS, and extracts capacitance only. The estimated wire loads were taken out of cells/bort_comp.spice.

## Extracted capacitance
Totals of the capacitors that Magic extracts on each net (wiring and the metal over the devices, not the junctions, which stay in ad and as), from `signoff extract signoff/bort_comp.toml bort_comp`, against the schematic's estimates:

| net | estimate, fF | extracted, fF |
|---|---|---|
| inp | 1 | 4.2 |
| gate | 1 | 10.9 |
| inn | 1 | 5.6 |
| d1 / d2 | 1 / 1 | 26.3 / 29.3 |
| tail | | 27.3 |
| bias | 1 | 12.1 |
| o | 1 | 13.4 |
| x / y | | 10.2 / 9.4 |
| out | 2 | 7.0 |
| enb | | 39.8 |
| ed1 | | 13.6 |

Of d1's 26 fF, 7 fF are to vss and 5 fF to tail, most of it between the drain and source strips of the 8 um pair halves. A run of comp_delay on the extraction with the capacitors of o, x, y and bias deleted gave delay_fast_ns of 1.75 ns against 4.38 ns for the first placement at tt, so the second stage and the inverter chain carry most of the loss.

## Figures on the extraction
From `signoff sim signoff/bort.toml BENCH --corner C` with bort_comp's layout key set (the other blocks stay schematic), and `signoff sim signoff/bort_comp.toml comp_start --corner C`:

| figure | tt | ss_cold | ff_hot | schematic tt / ss_cold / ff_hot |
|---|---|---|---|---|
| delay_fast_ns (limit 2.5, 1.5 at tt) | 3.25 | 5.07 | 2.40 | 1.37 / 2.43 / 0.85 |
| delay_slow_ns | 3.92 | 8.21 | 1.70 | 0.99 / 3.40 / −0.48 |
| cin_ff | 27.8 | 27.7 | 29.0 | 17.2 / 17.1 / 18.3 |
| ready_ns (limit 10) | 12.46 | 19.28 | 9.98 | 5.87 / 8.30 / 4.98 |
| glitch_mv | 9.3 | 7.0 | 12.1 | 17.4 / 16.0 / 18.8 |
| ton_err_pct, vin 1.7 / 3.6 V | 17.1 / 28.5 | 47.7 / 65.4 | −5.5 / 3.7 | 7.2 / 12.5, 34.3 / 43.7, −13.7 / −9.6 |
| ramp_kick_mv, vin 1.7 / 3.6 V | −12.4 / −19.9 | −6.5 / −10.9 | −7.1 / −18.0 | −14.2 / −16.6, −5.0 / −6.1, −8.8 / −12.8 |
| ramp_dev_mv, vin 1.7 / 3.6 V | −1.6 / 3.4 | −0.2 / −0.1 | −4.2 / 4.4 | |

With the extraction, pulses still counts 4 at every corner and both vin (solved codes 2 at tt, 0 at ss_cold and 9 at ff_hot, where the pulse at vin 3.6 V is 29.0% long against the bench's 30% window), iavg is 33.4 uA (28.4 uA with the schematic), iidle 13.6 uA and review_retrigger 0 at every corner. The trigger-to-out delay does not involve the comparator and is unchanged (2.76 / 3.49 / 2.28 ns at vin 1.7 V). The DC trip point of the extracted cell at tt is 5.25 mV below vref, the same as the schematic's, so the slower decisions are dynamic, not an offset from the layout.

## Open
The extracted comparator misses comp_ready at tt and ss_cold and review_comp_delay at every corner but ff_hot, and its extra delay lengthens Ton most at vin 3.6 V (the spread between 1.7 and 3.6 V at tt grew from 5.3 to 11.4 points). The schematic had been sized against 1 fF estimates with little margin. Scaling the devices of the extracted netlist in a local run (the wiring unchanged) shows how far sizing alone goes at tt:

| change | delay_fast_ns | icomp_on_ua |
|---|---|---|
| as drawn | 3.25 | 34.4 |
| tail and loads ×2 | 2.96 | 52.6 |
| as above, second stage and inverters ×2 | 2.45 | 65.9 |

Meeting 1.5 ns therefore needs a second stage that does not hang its high-impedance outputs on long tracks (o, bias and the inverter chain drawn as one local group with metal1 links instead of channel tracks) as well as more current, and the gate net's 11 fF of wiring belongs next to the pair. That work is not done.

Further attempts on ready_ns, none kept:

| attempt | ready_ns tt | ready_ns ss_cold |
|---|---|---|
| as drawn | 12.46 | 19.28 |
| input switches moved to the centre of the loads | 12.6 | 19.86 |
| second stage and inverters as a group of their own, with a pmos row close above them (DRC not cleaned) | 12.3 | 19.41 |
| load bleeds ×4, scaled in the extracted netlist | 11.60 | |
| timing capacitor halved, scaled in the extracted netlist | 11.49 | |

A waveform of the extracted tt run shows where the time goes: en to connect 5.1 ns (3 ns in the schematic, because ed1 carries 14 fF of wiring), then 4 ns for d2 to rise from about 0.1 V, since the held gate gives M1 the whole tail until the connect, and 3 ns for the second stage and inverters.
