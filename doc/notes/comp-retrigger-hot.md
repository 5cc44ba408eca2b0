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
