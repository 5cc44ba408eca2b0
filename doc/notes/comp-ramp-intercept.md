# Ramp intercept and the comparator's turn-on

## Figure
ramp_kick_mv in the ton bench fits a least-squares line to the ramp between 30 and 70% of vref and extrapolates it back to the release (rst at vdd/2). The figure is that line's value there less the ramp's own value, so a positive figure is charge that reached the ramp after release and shortens Ton. The row review_ramp_kick holds it within ±5 mV at vin 1.7 and 3.6 V, every corner. Every figure below is from the schematic, `signoff sim signoff/bort.toml ton --corner C --at vin=1.7,3.6`, unless the run is named as a local experiment.

## Failure
With the comparator of the first cut the figure read:

| corner | vin 1.7 V | vin 3.6 V |
|---|---|---|
| tt | 16.0 mV | 13.2 mV |
| ss_cold | 4.4 mV | 4.1 mV |
| ff_hot | 51.4 mV | 37.2 mV |

## Cause
Local experiments on copies of the ton decks (waveforms written, cells changed in the copy only) separated three terms.

| experiment | tt, 3.6 V | ff_hot, 1.7 V | ff_hot, 3.6 V | ss_cold, 1.7 V |
|---|---|---|---|---|
| as landed | 13.2 | 51.4 | 37.2 | 4.4 |
| comparator input fed from an ideal buffer of the ramp (nothing of the comparator on the ramp) | −2.8 | −5.1 | −5.1 | −1.2 |
| comparator enabled from the start of the run | −16.8 | −20.7 | | −4.9 |
| comparator enabled 3.5 ns before its own comp_en | −8.5 | 0.9 | −2.1 | −2.9 |

The first line without the comparator is the release of the ramp itself (the reset and bit-clearing switches and the rst edge). The comparator adds two terms of opposite sign.

- Turn-on. At a ramp of 0 V the preamplifier's load diode (about 0.77 V at 30 uA) holds d1 above the pair's source-gate voltage, so XM1 sits in deep triode with nearly its whole gate area inverted. That channel forms while the tail rises, and the tail rose for 3 ns at tt and about 10 ns at ff_hot, because closing the tail switch lifts top by about 0.4 V and the step reaches ibias through the tail source's gate. ibias then recovered through its 1 uA diode. The ramp is released 0.6 ns after comp_en, so most of the gate charge came from the ramp.
- Input capacitance. Once on, the comparator's input capacitance falls as XM1 leaves triode, from 35 to 12 fF between 0 and 0.3 V at tt (41 to 17 fF at ff_hot, 20 to 11 fF at ss_cold, small-signal at 1 MHz with the comparator enabled). The ramp therefore starts slower than its middle, which puts the line below the ramp at the release.

## Attempts
| attempt | tt, 3.6 V | ff_hot, 1.7 V | ff_hot, 3.6 V | ss_cold, 1.7 V | outcome |
|---|---|---|---|---|---|
| tail, d1 and d2 shorted to an ideal 0.5 V while off, loads switched off | 8.4 | 30.4 | | 2.7 | vref alone is too low |
| as above at 0.65 / 0.70 / 0.75 V | 1.9 / −1.0 / −4.5 | 7.5 / −0.8 / −8.9 | 0.1 / / −14.6 | | needs the level within about 10 mV at ff_hot, and no node carries it without a standing current |
| ideal input isolation until 3.5 ns after comp_en | −10.0 | 2.0 | −9.2 | −2.1 | removes the turn-on term |
| 1 pF from ibias to vdd alone | 11.9 | 45.6 | 44.4 | 2.8 | faster turn-on, still after release |
| isolation with the connect delay in the cell, no bypass | −1.7 | 22.2 | 10.0 | 0.2 | tail still settling at ff_hot |
| as above with a 6/6 lvt gate bypass, 0.42 switch, no dummy | −10.7 (1.7 V −8.3) | −1.0 | −4.7 | −0.8 | switch injection about +1 fC, delay_fast_ns 2.53 at ss_cold |
| load diodes 3.6/1.2 and 4.8/1.2 with isolation | −6.5 / −4.1 | −2.9 / −5.3 | −8.8 / −10.4 | 1.1 / 1.6 | trades tt against ff_hot, not taken |

## Fix
The pair's gate is a node of its own (gate). While en is low and for about 3 ns after it rises (2.5 ns at ff_hot, 3.5 ns at ss_cold from a 0.42/4 pull-down), gate is held at ground and the ramp is cut off. The comparator turns on with its gate charge drawn from ground, and gate then joins the ramp through a 0.84/0.15 switch. A dummy of the same size on the ramp side takes back the switch's channel charge (the jump at connect is −0.2 mV at ff_hot, 1.7 V, against +14.5 mV without it). A 6/6 lvt gate capacitor from ibias to vdd holds ibias against the tail switch, so that the tail settles inside the delay at ff_hot. Nothing draws current while the comparator is off.

| figure | corner | before | now |
|---|---|---|---|
| ramp_kick_mv, vin 1.7 / 3.6 V | tt | 16.0 / 13.2 | −14.2 / −16.6 |
| ramp_kick_mv, vin 1.7 / 3.6 V | ss_cold | 4.4 / 4.1 | −5.0 / −6.1 |
| ramp_kick_mv, vin 1.7 / 3.6 V | ff_hot | 51.4 / 37.2 | −8.8 / −12.8 |
| ramp_dev_mv, vin 1.7 / 3.6 V | ff_hot | −0.6 / 2.5 | −5.0 / 3.0 |
| ton_err_pct, vin 1.7 / 3.6 V | tt | −2.76 / 2.48 | 7.18 / 12.53 |
| ton_err_pct, vin 1.7 / 3.6 V | ss_cold | 27.3 / 36.5 | 34.3 / 43.7 |
| ton_err_pct, vin 1.7 / 3.6 V | ff_hot | −27.0 / −23.1 | −13.7 / −9.6 |
| ready_ns (comp_start) | tt / ss_cold / ff_hot | 3.81 / 4.00 / 3.82 | 5.87 / 8.30 / 4.98 |
| delay_fast_ns (comp_delay) | tt / ss_cold / ff_hot | 1.40 / 2.38 / 0.82 | 1.37 / 2.43 / 0.85 |
| delay_slow_ns (comp_delay) | ff_hot | −0.50 | −0.48 |
| cin_ff (comp_delay) | tt / ss_cold / ff_hot | / 11.9 / 13.8 | 17.2 / 17.1 / 18.3 |

The difference between ff_hot and ss_cold at vin 1.7 V fell from 54.3 to 48.0 points, and the pulses bench now solves code 13 at ff_hot (15 before) and code 0 at ss_cold. Ton is about 10% longer at tt, because the turn-on charge no longer advances the crossing. Re-centring the resistor in a local run (lseg 85.2 instead of 93.6) gave ton_err_pct of −2.03, −0.36 and 3.19% at vin 1.7, 2.4 and 3.6 V, tt. The switch and dummy add about 4 fF of fixed capacitance to the ramp.

The whole-circuit rows still held at every corner with the new cell's schematic (before the cell was drawn): delay 2.76 / 3.50 / 2.28 ns at vin 1.7 V, iavg 28.4 uA and iidle 13.6 uA (tt, vin 3.6 V), review_retrigger 0, function_typ and function_corners 4 at both vin. The drawn cell's extraction is slower, and its figures are in the note on the comparator layout.

## Open
The remaining figure is negative, so it is not charge from the turn-on. It is the input capacitance's fall as XM1 leaves triode, with the ramp's own release (−1 to −5 mV). A static input capacitance adds to the ramp capacitor in Ton exactly as a capacitor does, with the same 1/(vin − vout), so the trim removes it. Flattening it needs the pair out of triode at a 0 V input, that is load diodes near 0.5 V at 30 uA or a pair of higher threshold, and neither fits the second stage's input level or the headroom at ss_cold. review_ramp_kick stays open at tt, ss_cold and ff_hot. review_ramp_start at ff_hot, 1.7 V sits at −5.0 mV, which is the release dip of the ramp that the turn-on charge had been hiding.

## With the series resistor in the ramp
The ramp now leads the array's node cap by the drop across a series resistor (note on Ton over vin and the series resistor), and review_ramp_kick and review_ramp_start read cap. Bench ton at tt (`signoff sim signoff/bort.toml ton --corner tt --at vin=1.7,2.4,3.6`, extracted core) and, marked local, the same decks run by hand with the extracted cell edited:

| attempt | ramp_kick_mv, vin 1.7 / 2.4 / 3.6 V |
|---|---|
| no resistor, read on the ramp (before) | -13.27 / -17.75 / -20.93 |
| 1. two legs of 10 um, reset on cap | -14.50 / -21.32 / -28.03 |
| 2. two legs of 12.8 um, reset on cap | -14.99 / -22.33 / -29.34 |
| 3. an nfet on rst across the first quarter of Rs (local) | -18.60 / / -33.81 |
| 4. reset on a tap at seven eighths of Rs (local) | -15.13 / / -30.19 |
| 5. reset on a tap at three quarters of Rs (drawn) | -15.71 / -23.43 / -31.71 |

At ss_cold and ff_hot, attempt 2 gave -8.89 / -17.54 and -7.89 / -29.34 mV (vin 1.7 / 3.6 V).

Every change that raises the ramp above cap when the comparator joins makes the figure more negative. The comparator's gate is held at ground until about 3 ns after comp_en and then joins the ramp, which by then is I·Rs plus 2 to 3 ns of ramp above ground. The charge that the gate takes from the ramp grows with that level, so it grows with vin, and the ramp's own nodes cannot return it. A fixed charge put on the ramp at release (from an inverted rst through a small capacitor) would move every figure by the same amount, while the figure spans 16 mV between vin 1.7 and 3.6 V against a window of 10 mV, so it was not tried. The row stays open. It needs the comparator's gate to join the ramp while the reset still holds it, or to be held near the ramp's level rather than at ground before it joins.
