# Comparator layout and its extraction

## Layout
layout/bort_comp.tcl places the kit's MOS generators in two rows, nmos below and pmos above, each device in its own guard ring and the rings abutted. One n-well is painted under the whole pmos row. The input pair is drawn as four 8/0.35 halves in the order dummy, M1, M2, M2, M1, dummy, and the load diodes as four 1.2/1.2 halves in the same order with their own dummies, so each device's centroid sits at the centre of its group. The tail source is two 8/0.5 halves. The second stage's halves stand side by side (mn4, mn3, mn5 and mp4, ms4, mp3, ms5, mp5). Every terminal drops on metal2 into the channel between the rows, gates included, and each net has a metal3 track there, the nmos drops in the lower half of the channel and the pmos drops in the upper half, joined by a metal4 spine. Tracks are shared along the channel by nets whose extents do not overlap, which took the cell from 5519 to 2040 um² and cut the wiring on o from 22 to 13 fF. Every net carries a label on its track.

Each device stands on the channel edge of its row rather than on the row's centre line, and its source and drain pads sit at the channel end of their strips, so a short device's drops are about 1.5 um plus its track's offset instead of half the tallest device's width more. Rings of unequal height are set 0.6 um apart, because abutted rings of unequal height put their tap contacts too close. The n-well reaches 0.3 um below the pmos row to cover the generators' own wells. The cell is now 2377 um².

`signoff run signoff/bort_comp.toml` passes DRC (KLayout and Magic) and LVS, and extracts capacitance only. The estimated wire loads were taken out of cells/bort_comp.spice.

## Extracted capacitance
Totals of the capacitors that Magic extracts on each net (wiring and the metal over the devices, not the junctions, which stay in ad and as), from `signoff extract signoff/bort_comp.toml bort_comp`, against the schematic's estimates. The first drawing is the channel placement above before its devices were set on the channel edge.

| net | estimate, fF | first drawing, fF | now, fF |
|---|---|---|---|
| inp | 1 | 4.2 | 2.7 |
| gate | 1 | 10.9 | 10.1 |
| inn | 1 | 5.6 | 5.5 |
| d1 / d2 | 1 / 1 | 26.3 / 29.3 | 23.3 / 26.4 |
| tail | | 27.3 | 23.8 |
| bias | 1 | 12.1 | 10.1 |
| o | 1 | 13.4 | 10.2 |
| x / y | | 10.2 / 9.4 | 8.4 / 7.1 |
| out | 2 | 7.0 | 6.8 |
| enb | | 39.8 | 37.8 |
| ed1 | | 13.6 | 11.2 |

Most of this is wiring, not the generators. A lone 6/0.5 nfet from the generator extracts 0.6 fF from drain to substrate and 0.2 fF from gate to drain. Of o's 10.2 fF, 2.8 fF are to the substrate and the rest couples to x, vdd, d2, ns and ps5 along the drops and the spine.

## Speed of the drawn cell
The preamplifier has a gain of about 1.2 at balance (a DC sweep of the extraction at tt), so the second stage sees the ramp's own slope and o falls as the integral of a small current. Its time to the decision therefore grows with the square root of o's capacitance and barely with the ramp's slope. A local experiment that deleted the wiring capacitors of single nets from the first drawing's extraction showed where the time went at tt:

| capacitors deleted | delay_fast_ns | ready_ns |
|---|---|---|
| none | 3.25 | 12.46 |
| o | 2.15 | 10.56 |
| x, y | 2.50 | 11.40 |
| d1, d2 | 2.73 | 9.87 |
| ed1 | | 11.35 |
| o, bias, x, y, ns, ps, ps4, ps5 | 1.62 | 9.91 |
| as above, and d1, d2 | 1.36 | |

The repair keeps the topology and the turn-on sequence and changes these sizes, with the layout edits described above:

| device | was | now | reason |
|---|---|---|---|
| xmp4, xmp5 | 0.42/0.35 | 0.84/0.35 | more second-stage current into o |
| xmp3 | 0.84/0.35 | 1.68/0.35 | keeps the pmos tail ahead of the halves |
| xms4, xms5 | 1.68/0.15 | 3.36/0.15 | low drop at the larger current |
| xmo2 | 0.84/0.15 | 2.52/0.15 | x rises early in o's fall |
| xmo3 | 0.42/0.15 | 1.26/0.15 | y falls early in x's rise |
| xmo7, xmo8 | 1.26/0.15 | 2.52/0.15 | out rises into the latch load |
| xmbl1, xmbl2 | 0.5/0.5 (1 uA) | 1.5/0.5 (3 uA) | d2 leaves ground during the connect delay |

The inverter chain is skewed toward the decision's edge only. The reset edge of out comes from enb through xmo6 and xmo8 and is not slowed.

## Figures on the extraction
From `signoff sim signoff/bort.toml BENCH --corner C` with bort_comp's layout key set (the other blocks stay schematic), and `signoff run signoff/bort_comp.toml` for comp_alone_ready, which gave the same ready_ns. Every figure is from the extracted comparator.

| figure | tt | ss_cold | ff_hot | first drawing tt / ss_cold / ff_hot |
|---|---|---|---|---|
| delay_fast_ns (limit 0 to 2.5, 1.5 at tt) | 2.28 | 3.62 | 1.36 | 3.25 / 5.07 / 2.40 |
| delay_slow_ns (at least −1) | 2.19 | 5.39 | −0.96 | 3.92 / 8.21 / 1.70 |
| ready_ns (limit 10) | 9.91 | 14.17 | 8.18 | 12.46 / 19.28 / 9.98 |
| glitch_mv | 14.0 | 11.9 | 16.2 | 9.3 / 7.0 / 12.1 |
| o_min_below_mv | 1227 | 1246 | 1192 | 1245 / 1312 / 1164 |
| icomp_on_ua | 48.0 | 29.7 | 79.7 | 34.4 / 23.6 / 53.1 |
| cin_ff | 26.8 | 26.7 | 28.1 | 27.8 / 27.7 / 29.0 |
| ramp_kick_mv, vin 1.7 / 3.6 V | −10.7 / −17.6 | −5.7 / −9.1 | −3.9 / −13.9 | −12.4 / −19.9, −6.5 / −10.9, −7.1 / −18.0 |
| ramp_dev_mv, vin 1.7 / 3.6 V | −2.1 / 2.8 | 0.0 / 2.3 | −4.9 / 3.4 | −1.6 / 3.4, −0.2 / −0.1, −4.2 / 4.4 |
| ton_err_pct, vin 1.7 / 3.6 V | 16.1 / 24.6 | 45.5 / 58.6 | −7.2 / −0.1 | |

ton_err_pct at tt is 19.0% at vin 2.4 V, and the spread between 1.7 and 3.6 V is 8.5 points. The pulses bench (`--samples 0`) counts 4 at every corner and both vin, with solved codes 2, 0 and 10 and width errors of −4.1 / 5.4%, 9.4 / 23.0% and −2.4 / 4.9% at vin 1.7 / 3.6 V. retrig at tt, vin 3.6 V gives retrig_bad 0 and a second pulse 1.07% off a lone one. The power bench at tt, vin 3.6 V gives iavg 39.27 uA and iidle 15.77 uA. The same power deck rerun locally with the first drawing's extraction gives 35.84 and 15.77 uA, so the idle current has not moved and the comparator's extra current while on costs 3.4 uA on average. While off, the comparator leaks 1.3 nA at tt and 278 nA at ff_hot (1.0 and 166 nA before), from the larger devices at 85 C.

## Attempts
Unless a figure names a signoff run, it comes from a local run of the stored comp_delay (fast ramp only, 60 ns) or comp_start deck on a copy of the extracted netlist with devices scaled or capacitors removed, at tt.

| attempt | delay_fast_ns | ready_ns | outcome |
|---|---|---|---|
| tail and loads ×1.5 | 3.10 | 11.65 | little gain for 7 uA |
| load diodes at half width, or at 1.2/0.6 | 3.32, 3.18 | 12.43, 12.07 | gain barely moves, offset area lost |
| second-stage nmos halves ×2, or at half width | 3.45, 3.52 | 13.52, 12.44 | more capacitance on d1 and d2, or less current |
| second-stage pmos and switches ×2 | 3.01 | 12.10 | kept |
| xmo2 ×3, xmo3 ×3, output pair ×2 | 2.83 | 11.86 | kept |
| xmo1 at l 0.45 to raise its trip | | | false trip at ff_hot (glitch 1.98 V) |
| nmos fed back from x to o | | | latches at turn-on |
| tracks nearest the rows for o, x, y and bias | 2.87 | 11.68 | o 8.7 fF, but d1 and d2 28 fF, not kept |
| devices on the channel edge, pads at the channel end | 2.92 | 11.36 | kept (ss_cold 4.60 / 17.29, ff_hot 2.13 / 9.17) |
| second stage and inverters as a block of their own with its own channel, joined by metal4 links | 2.88 | 11.13 | its channel still needs 14 tracks, so o only fell to 9.9 fF; DRC not cleaned, not kept |
| weak switch from d1 to d2 until the connect (0.42/0.5), timing load at 0.6/2 | 2.30 | 7.66 | ready 11.52 at ss_cold, but ramp_kick_mv +12.6 at tt and +36 / +25 mV at ff_hot, vin 1.7 / 3.6 V (`signoff sim ... ton`), not kept |
| timing load at half width, connect 3.5 ns after en | 2.34 | 9.63 | ramp_kick_mv +12.0 and ramp_dev_mv −8.0 at ff_hot, vin 1.7 V, not kept |
| bleeds at 4 uA | 2.27 | 9.72 | delay_slow_ns −1.14 at ff_hot (`signoff sim ... comp_delay`), 3 uA kept |

Two bounds show how far the remaining wiring stands from the limits. They were run with the kept second-stage and inverter sizes, 1 uA bleeds and the timing load at half width. On the first drawing's extraction with every wiring capacitor of o, bias, x, y, ns, ps, ps4, ps5 and nor deleted, delay_fast_ns is 1.45 at tt and 2.27 at ss_cold, and ready_ns 8.85 and 11.85. On the edge-aligned drawing with those capacitors halved instead, delay_fast_ns is 1.92 and 2.95. The schematic, with 1 fF estimates, had only 0.13 ns of margin at tt and 0.07 ns at ss_cold.

## Open
The extracted comparator meets comp_ready at tt and ff_hot, review_comp_delay at tt and ff_hot, and review_comp_early at every corner. It misses review_comp_delay_typ at tt (2.28 ns against 1.5 ns), review_comp_delay at ss_cold (3.62 ns against 2.5 ns), and comp_ready and comp_alone_ready at ss_cold (14.17 ns against 10 ns). ready_ns at tt and delay_slow_ns at ff_hot sit within 0.1 ns of their limits, and iavg 0.73 uA under its own.

A channel shared by every net cannot bring the second stage's nodes near the bounds above, because each of them spans both rows and crosses the whole channel. They need a local group with direct metal1 and metal2 links between facing nmos and pmos devices. The connect delay is held at its first value because a shorter one, or an equaliser on the loads, pushes the ramp kick positive at ff_hot. At ss_cold the waveforms of comp_start's first case show 6.5 ns from en to the connect, 3 ns for the loads to settle after it, and 4.5 ns for o to fall and the inverters to follow with only 15 mV across d1 and d2. That corner therefore also needs more preamplifier gain than the diode loads give.

## Output chain as a local group
The records above point to a third drawing, with the second stage and its inverters as one local group. Before drawing it, the extracted netlist of today's cell (`signoff extract signoff/bort_comp.toml bort_comp`, unchanged from the table above) was copied and its wiring capacitors scaled per net, and the stored comp_start and comp_delay decks of `signoff sim signoff/bort.toml BENCH --corner C` were rerun by hand on the copy. Every figure in this section comes from such a local run on the extracted comparator unless a signoff run is named. A capacitor between two scaled nets takes one factor.

| wiring scaled | delay_fast_ns tt / ss_cold / ff_hot | delay_slow_ns tt / ss_cold / ff_hot | ready_ns tt / ss_cold / ff_hot |
|---|---|---|---|
| none (today) | 2.28 / 3.62 / 1.36 | 2.19 / 5.39 / −0.96 | 9.91 / 14.17 / 8.18 |
| o, x, y, out, nor, bias, ns, ps, ps4, ps5 at 30% | 1.65 / 2.71 / 0.86 | 1.15 / 3.64 / −1.66 | 8.94 / 12.20 / 7.49 |
| as above, and d1, d2 at 60% | 1.56 / 2.61 / | 1.06 / 3.55 / | 8.32 / 11.47 / |

A local group that cut the second stage's wiring to 30% of today would therefore still miss review_comp_delay_typ at tt and every ss_cold row, and it would break review_comp_early at ff_hot. The second stage reaches the ramp earlier, and the early trip that its systematic offset gives at ff_hot is no longer covered by its own delay.

### Offset and gain
A DC sweep of inp with inn at vref and the comparator enabled (the connect closed) puts the trip of out at these input differences, with the preamplifier's gain d(d1 − d2)/d(inp) at balance:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip, mV | −6.3 | −3.8 | −15.1 |
| preamplifier gain | 1.11 | 1.12 | 1.03 |
| o at balance, V | 0.722 | 0.659 | 0.885 |

The offset comes mostly from the first inverter. xmo1 and xmo2 (0.42 and 2.52 wide) set its trip above o's balance level, most of all at ff_hot, where the second stage has the least gain. Scaled as in the second line of the first table, these changes were tried on top:

| change | delay_fast_ns tt / ss_cold / ff_hot | delay_slow_ns tt / ss_cold / ff_hot | ready_ns tt / ss_cold / ff_hot |
|---|---|---|---|
| bleeds at 2 uA (1.0/0.5) | 1.68 / 2.69 / 0.93 | 1.23 / 3.63 / −1.41 | 9.24 / 12.59 / 7.75 |
| xmo1 at 0.84/0.15 | 1.77 / 2.76 / 1.23 | 1.57 / 3.79 / 0.03 | 9.09 / 12.31 / 7.83 |
| xmo1 at 0.84/0.15, only o, x, y, out and nor at 30% | 1.81 / 2.80 / 1.28 | 1.60 / 3.83 / 0.05 | 9.18 / 12.43 / 7.93 |
| xmo1 at 0.84/0.15, only bias, ns, ps, ps4 and ps5 at 30% | 2.29 / 3.51 / 1.66 | 2.46 / 5.27 / 0.55 | 9.92 / 13.93 / 8.47 |

Almost the whole gain lies on o, x, y, out and nor, which are the output chain and the node that drives it. A drawing that brings only those nets down needs xmo1 at 0.84/0.15 with it, so that review_comp_early holds. Even then it stays about 0.3 ns above review_comp_delay_typ, 0.3 ns above review_comp_delay at ss_cold and 2.4 ns above comp_ready at ss_cold.

### Tail current
The operating point of the enabled comparator at balance shows that the tail carries far less than its 32 units. Each 8/0.5 half of xmt carries 9.4 uA at tt and 8.4 uA at ss_cold (18.7 and 16.8 uA in all, against 32 uA). The 0.5 um wide diode xmb0 falls in another width bin of the model than the 8 um halves, and its threshold is lower (0.368 against 0.433 V at tt, 0.578 against 0.632 V at ss_cold). Each pair half therefore runs at 4.7 uA at tt and 4.2 uA at ss_cold. The bleeds, 1.5 um wide, carry 2.9 uA as intended. The second stage draws 34.8 uA at balance at tt, more than the preamplifier. Restoring the tail to 32 uA would add about 13 uA while the comparator is on, which the 1.4 uA of margin on iavg at tt cannot take (the comparator's on current costs about a quarter of itself on average, as the repair above showed), so it was not tried.

### Connect timed from the bias
At ss_cold the connect closes 6.4 ns after en (4.7 ns at tt, 4.1 ns at ff_hot), from the 0.42/4 pull-down on ed1. In a copy of the extraction, the pull-down, its pmos reset and the timing load were replaced by a pmos_lvt source on ibias from top, which charges a new node from ground, with a 0.42/0.15 reset on enb. ed1's extracted wiring was moved onto the new node. The node drives either an inverter back to ed1 (with 2 fF estimated on its output) or, in place of ed2, the nand that makes connb, so that two inverters drop out. The figures give the connect's 50% point from the start of the run (en crosses half of vdd at 2.14 ns):

| source | connect, ns tt / ss_cold / ff_hot | ready_ns tt / ss_cold / ff_hot |
|---|---|---|
| today (0.42/4 pull-down) | 6.82 / 8.58 / 6.22 | 9.91 / 14.17 / 8.18 |
| 3/0.5 into the inverter, no timing load | 6.63 / 7.29 / 6.55 | 9.92 / 13.40 / 8.59 |
| 4/0.5 into the inverter, no timing load | 6.05 / 6.74 / 5.86 | 9.51 / 13.01 / 8.10 |
| 8/0.5 into the nand, 2/2 nmos timing load | 7.30 / 7.87 / 7.36 | 10.55 / 13.96 / 9.34 |
| 16/0.5 into the nand, 4/2 nmos timing load | 6.85 / 7.41 / 6.91 | 10.48 / 13.94 / 9.28 |

The connect's spread between ss_cold and ff_hot falls from 2.4 ns to about 0.5 ns, but ready_ns at ss_cold gains only 0.8 ns where the connect at ff_hot stays as late as today, and 1.2 ns where it closes 0.4 ns earlier, which the ramp kick at ff_hot cannot take. Most of the earlier connect is lost because the tail is still rising at ss_cold (90% at 9.4 ns of the run, against 6.4 ns at ff_hot) and the loads then take longer to settle. This was not kept.

### Third drawing
The output chain was then drawn after all, as facing nmos and pmos columns with a gap of its own beside the channel, and xmo1 was widened to 0.84/0.15 with it (layout/bort_comp.tcl). `signoff run signoff/bort_comp.toml` passes DRC and LVS, and `signoff sim signoff/bort.toml comp_delay` and `comp_start --corner tt,ss_cold,ff_hot` on its extraction give:

| figure | tt | ss_cold | ff_hot | second drawing tt / ss_cold / ff_hot |
|---|---|---|---|---|
| delay_fast_ns | 2.01 | 3.10 | 1.44 | 2.28 / 3.62 / 1.36 |
| delay_slow_ns | 1.95 | 4.44 | 0.19 | 2.19 / 5.39 / −0.96 |
| ready_ns | 9.49 | 13.04 | 8.16 | 9.91 / 14.17 / 8.18 |
| glitch_mv | 12.1 | 10.6 | 13.3 | 14.0 / 11.9 / 16.2 |

The early trip at ff_hot is gone, and every delay but the fast one at ff_hot is shorter, so the third drawing is kept. It meets no row that the second missed.

### Outcome
No drawing or size change met a row that the second drawing misses. The third drawing is kept for its margins. ss_cold stays out of reach of layout and connect timing. It needs the preamplifier's tail current and gain, within the iavg budget at tt. The tail mirror's width bin is the first place to look, with current taken from the second stage to pay for it.

## Fourth drawing
The outcome above pointed at the preamplifier. Its tail current turned out to be worth more than the load bleeds, and most of the comp_start time at ss_cold was spent outside the decision itself. The fourth drawing changes the circuit in four places.

| change | was | now | reason |
|---|---|---|---|
| tail source xmt | 2 × 8/0.5 (19 uA at tt) | 3 × 8/0.5 (27 uA) | preamplifier gain and speed |
| load bleeds xmbl1, xmbl2 | 2 × 1.5/0.5 (3 uA each) | removed | their current lowered the gain |
| starved load boost | | xmbst 2 × 8/0.5 into d2 through xmbsw, gated by conn, dummy xmbdm on d1 | d2 was still near 0.35 V at the connect at ss_cold |
| connect timing | 0.42/4 pull-down on ed1 with a 2/2 timing load | bias mirror xmts (5/0.5) charging tc, minimum inverter to ed1 | 4.1 ns after en at ff_hot and 5.8 ns at ss_cold, against 4.1 and 6.4 ns |
| output | inverter, inverter, nor | one nor of o and enb (xmo5 0.84, xmo7 and xmo8 2.52) | the inverter pair cost 0.3 ns at ss_cold |
| second stage | nmos halves 6/0.5, nmos tail 4/0.35, pmos halves 0.84/0.35, pmos tail 1.68/0.35 | 5/0.35, 6/0.35, 1.05/0.35, 1.5/0.35 | less gate capacitance on d1 and d2, more current at the decision |

The boost acts only while the gate is held, so nothing of it reaches the ramp. Only d2 is boosted, because d1 carries the tail current then, and a later step on d1 would reach the ramp through the channel of xm1. The layout keeps the two rows and the channel. The tail and boost halves sit in the pmos row, the chain keeps two columns, and a 0.42/2 nmos with a vss ring ties the substrate of the nmos row where the old timing load did. `signoff run signoff/bort_comp.toml` passes DRC and LVS, and the cell is 2659 um² (2377 before).

### Figures
From `signoff sim signoff/bort.toml comp_delay` and `comp_start --corner tt,ss_cold,ff_hot`, `signoff sim signoff/bort_cross_drawn.toml comp_start`, and `signoff sim signoff/bort.toml comp_history --corner tt,ss_cold,ff_hot`, all on the extraction of each drawing.

| figure | tt | ss_cold | ff_hot | third drawing tt / ss_cold / ff_hot |
|---|---|---|---|---|
| delay_fast_ns (limit 0 to 2.5, 1.5 at tt) | 1.67 | 2.62 | 1.20 | 2.01 / 3.10 / 1.44 |
| delay_slow_ns (at least −1) | 1.47 | 3.76 | −0.20 | 1.95 / 4.44 / 0.19 |
| ready_ns (limit 10) | 8.09 | 10.33 | 7.23 | 9.49 / 13.04 / 8.16 |
| glitch_mv | 5.5 | 4.7 | 95.1 | 12.1 / 10.6 / 13.3 |
| icomp_on_ua | 47.0 | 28.3 | 77.4 | 47.7 / 29.4 / 80.2 |
| cin_ff | 30.6 | 30.4 | 31.9 | 26.8 / 26.7 / 28.1 |

The delay now spans 1.2 to 3.8 ns over the corners and both ramps (1.4 to 4.4 ns before). The glitch at ff_hot comes from o dipping to 1.19 V at turn-on, which the nor, unlike the old inverter pair, passes to out. It stays far below the latch's threshold. The larger tail raises the input capacitance by about 4 fF.

### Current, offset and the ramp
`signoff sim signoff/bort.toml power --corner tt --at vin=3.6` gives iavg 38.45 uA (39.05 uA before). A copy of that deck with a 0 V source in the comparator's supply puts the comparator's share at 16.27 uA (16.60 uA before, of which 1.0 uA is the bias diode). Most of it is the second stage, which draws about 22 uA at tt while the ramp is below vref, and the turn-on.

A dc sweep of inp with 20 fixed mismatch seeds at tt (a local deck on the extraction) puts the offset at −5.3 mV mean and 6.6 mV standard deviation, against −8.5 and 9.3 mV for the third drawing over the same seeds.

The ton bench (`signoff sim signoff/bort.toml ton --corner tt --at vin=1.7,3.6`) gives ramp_kick_mv of −4.09 and −16.68 mV at vin 1.7 and 3.6 V (−13.27 and −20.93 before), ramp_dev_mv of −2.93 and 3.31 mV (−2.42 and 3.73), and ton_err_pct of −4.59 and 3.17% (−4.69 and 3.16). At ff_hot, from a copy of its decks with the new extraction, ramp_dev_mv is −4.64 and 4.98 mV at vin 1.7 and 3.6 V (−4.45 and 4.88 before), and ramp_kick_mv 0.88 and −15.05 mV (−5.35 and −15.45). review_ramp_start at ff_hot, vin 3.6 V, therefore keeps only 0.02 mV of margin. The connect source sets it, as these runs on the previous extraction with xmts resized show:

| xmts | ramp_dev_mv at ff_hot, vin 1.7 / 3.6 V |
|---|---|
| 3.5/0.5 | / 6.32 |
| 4.5/0.5 | −4.26 / 5.39 |
| 5/0.5 | −4.68 / 4.93 |
| 5.5/0.5 | −5.02 / 4.57 |

A wider source closes the connect earlier, which lowers the figure at vin 3.6 V and raises its size at 1.7 V.

### Pulse history
comp_history fires two 27 ns pulses of comp_en with a 40 ns gap at vin 3.6 V and compares the comparator's delay on the second with the first. The second is 81 ps faster at tt, 53 ps at ss_cold and 101 ps at ff_hot (−23, −16 and −29 ps for the third drawing, local run of the same deck). The bias pin is 12.7 to 17.8 mV lower 10 ns into the second pulse. Opening the tail switch at the end of a pulse pulls top down, which reaches ibias through the gates of the tail, boost and connect sources, and ibias recovers from the bias diode over a few hundred nanoseconds. The larger tail and the boost put 2.3 times the old gate area on ibias. A bypass of 9/6 instead of 6/6, tried on a copy of the extraction, gave −71 and −90 ps at tt and ff_hot. It was not drawn, because a stiffer ibias moved the ramp's start at ff_hot in the earlier work on the kick.

### Attempts
Unless a signoff run is named, each line is a local run of the fast case of comp_delay, its slow case at ff_hot and the first case of comp_start, on a copy of the third drawing's extraction with devices resized (wiring kept, new devices with estimated wiring). The columns are delay_fast_ns at tt / ss_cold / ff_hot, delay_slow_ns at ff_hot and ready_ns at tt / ss_cold / ff_hot.

| attempt | delay_fast_ns | slow, ff_hot | ready_ns | outcome |
|---|---|---|---|---|
| third drawing | 2.01 / 3.10 / 1.44 | 0.19 | 9.49 / 13.04 / 8.16 | |
| tail ×1.5 | 1.85 / 2.94 / 1.20 | −0.04 | 8.88 / 12.38 / 7.43 | kept, icomp_on_ua 51.7 at tt |
| pmos halves ×2 | 1.91 / 2.89 / 1.43 | 0.33 | 9.56 / 12.84 / 8.53 | 8 uA more at tt for 0.2 ns |
| pmos tail ×2, or with the halves | 2.10 / 2.99 / 1.95, 2.06 / 2.78 / 2.34 | 2.20, 4.15 | 9.66 / 12.83 / 9.42, 9.84 / 12.66 / 19.90 | late trip at ff_hot |
| nmos halves at half width | 2.13 / 3.02 / 2.22 | 3.30 | 9.16 / 12.38 / 15.66 | late trip at ff_hot |
| nmos halves at l 0.35 | 1.90 / 2.99 / 1.31 | 0.04 | 9.23 / 12.70 / 7.84 | kept |
| loads at w 0.6 or l 2.4 | 2.07 / 3.22 / 1.20, 2.23 / 3.32 / 1.40 | −0.74, −0.44 | 9.52 / 13.10 / 7.79, 10.49 / 13.99 / 8.79 | not kept |
| no bleeds | 2.16 / 3.11 / 1.77 | 1.16 | 10.89 / 14.66 / 9.85 | kept once the boost and the tail took over |
| boost on d2 of 4, 8 and 16 units | 2.04 / 3.13 / 1.47 | 0.20 | ready at ss_cold 12.40, 12.00, 11.66 | kept |
| nmos diode from o to bias, switched by en | 1.78 / 2.88 / 1.14 | −0.47 | 8.43 / 11.03 / 7.52 | no gain, 5 uA more at tt |
| one nor stage at the output | 1.63 / 2.68 / 1.09 | −0.19 | 8.29 / 10.70 / 7.52 | kept |
| tail ×2 with the above | 1.49 / 2.51 / 0.89 | −0.79 | 7.36 / 9.66 / 6.50 | ramp_dev_mv 6.12 at ff_hot, vin 3.6 V (copy of the ton deck), back to ×1.5 |

On the fourth drawing's own extraction, a wider pull-up in the nor (3.78 or 5.04) or a narrower pull-down (0.55) moved the trip at ff_hot by 0.7 to 1.3 ns early and left ss_cold within 0.05 ns. The remaining delay at ss_cold is the preamplifier's lag (0.7 ns) and o's fall from 1.55 V with about 15 mV across d1 and d2. ready_ns at ss_cold keeps about 2 ns for the tail to rise after the connect, because the held gate leaves the tail at the level of ground plus one source-gate voltage.

### Open
review_comp_delay_typ (1.67 ns against 1.5 ns), review_comp_delay at ss_cold (2.62 ns against 2.5 ns), comp_ready and comp_alone_ready at ss_cold (10.33 ns against 10 ns) and review_comp_history at ff_hot (−101 ps against 100 ps) stay open. cross_comp_ready is met at every crossing.

The tail grounded while off and the shielded bias track, added since (see the note on a pulse soon after another), met comp_ready, comp_alone_ready and review_comp_history; review_comp_delay_typ and review_comp_delay at ss_cold stay open.
