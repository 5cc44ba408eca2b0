# Blocks at the crossings of the corners

The shortest bench of each block was run once at the crossings that the specification's ranges allow, beyond the three corners of the sign-off. ss at −20 C is the ss_cold corner itself. The crossings are corners of `signoff/bort_cross.toml` (schematic) and `signoff/bort_cross_drawn.toml` (the drawn core extracted):

| crossing | process | vdd | temperature | resistor and capacitor | vin of the corner |
|---|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.62 V | 85 C | low | 3.6 V |
| ss_hot_low | ss | 1.62 V | 85 C | low | 3.6 V |
| ff_cold_high | ff | 1.98 V | −20 C | high | 1.7 V |
| ss_hot_high | ss | 1.62 V | 85 C | high | 1.7 V |
| ff_hot_high | ff | 1.62 V | 85 C | high | 1.7 V |
| tt_hot_lowvdd | tt | 1.62 V | 85 C | typical | 2.4 V |

ss_hot_high and ff_hot_high were added after a review of the changed design found the generator's start-up slow there, and tt_hot_lowvdd for a pulse soon after another.

## Generator
gen_op on the schematic (`signoff sim signoff/bort_cross.toml gen_op --corner C --at vin=1.7,3.6`), every main corner and crossing: the least saturation margin is 68.7 mV (ff_hot, vin 3.6 V; limit 50), the OTA output at least 192.5 mV under its top (ss_hot_low, vin 3.6 V; limit 150) and 442 mV above its floor, and the mirror ratio within 0.9998 to 1.0045. Before the sink and twin were widened, ss_hot_low gave 34.6 mV and 130 mV. These rows are kept in `signoff/bort_cross.toml`.

startup on the extracted generator (`signoff sim signoff/bort_cross_drawn.toml startup --corner C --at vin=1.7,3.6`), settling to 1 % after en, vin 1.7 / 3.6 V:

| corner | settle, floating tail | settle, tail bleed |
|---|---|---|
| tt | 0.866 / 0.670 us | 0.531 / 0.572 us |
| ss_hot_high | 1.066 / 0.924 us | 0.618 / 0.827 us |
| ff_hot_high | 1.071 / 0.876 us | 0.643 / 0.786 us |
| ss_hot_low | 0.890 / 0.782 us | 0.695 / 0.677 us |
| ff_hot_lowvdd | 0.887 / 0.689 us | 0.679 / 0.587 us |
| ff_cold_high | 0.810 / 0.733 us | 0.561 / 0.654 us |

### Slow start at 85 C with high passives
With the first generator, the two hot crossings with high passives missed the 1 us of gen_settle at vin 1.7 V, where the current is lowest (0.54 to 0.57 uA). Probing the extracted cell at ss_hot_high showed two dead intervals after en rises. The OTA's tail floats up to about 0.78 V while en is low, because the pair's gates sit at vout and nothing draws current. At enable the 0.75 uA tail needs about 150 ns to pull it down to its working level (0.24 V), and the OTA drives g only after that. Meanwhile the mirror gate pa slews from vdd. The ramp current stays near zero for the first 200 ns, then overshoots by 7 % at 800 ns, and the decay of that overshoot sets the settling time.

The tail now takes a bleed of about 0.2 uA while en is low (MTB, an nfet_g5v0d10v5 of W 0.84, L 2 on the MIB diode, through the switch MTZ gated by enb). The pair then rests just conducting, with its tail near its working level, and the clamp acts from the enable edge. The bleed adds about 0.17 uA to the vdd current while en is low and nothing while it is high.

The candidates were tried first on the extracted netlist at ss_hot_high, vin 1.7 V, each with one device line added by hand:

| change while en is low | settle | extra vdd current, en low |
|---|---|---|
| none | 1.066 us | |
| tail grounded by a W 0.42, L 0.15 switch | 0.742 us | 2.13 uA |
| tail to ground through L 10 | 0.699 us | 1.04 uA |
| tail to ground through two, three, four, six L 20 devices in series | 0.661, 0.645, 0.634, 0.620 us | 0.50 to 0.20 uA |
| MIM from enb to the tail, 5, 7, 9 um square | 0.973, 0.907, 0.840 us | |
| mirror bleed from MIB of 25, 50, 100 nA | 0.875, 0.841, 0.777 us | 0.01 to 0.11 uA |
| mirror bleed of 0.2 uA | 0.616 us | 0.17 uA |
| mirror bleed of 0.375 uA | 0.632 us | 0.32 uA |

The kick from enb drove the tail below ground, so the pair came on hard with x below vout and pulled g down to 0.84 V, and x then overshot. The mirror bleed was taken over the long series stacks because its current follows ibias rather than a device's length, and it needs two small devices instead of six 20 um ones. After `make layout`, `signoff run signoff/bort_gen.toml` gives DRC clean, LVS a match (56 devices) and gen_alone_settle from 0.508 to 0.783 us. On the extraction, clamp_pm reads 72.3 / 91.6 deg at tt, 75.9 / 89.4 deg at ss_cold and 66.3 / 83.8 deg at ff_hot (vin 1.7 / 3.6 V, `signoff sim signoff/bort.toml clamp --corner C --at vin=1.7,3.6`), within 0.4 deg of the figures before, because the switch is off while en is high. gen_settle on signoff/bort.toml reads 0.531 / 0.572 us at tt, 0.605 / 0.783 us at ss_cold and 0.508 / 0.611 us at ff_hot.

## Ramp
ramp_cap on the extracted ramp alone at code 8 (`signoff sim signoff/bort_cross_drawn.toml ramp_cap --corner C`): 108.4 fF at tt, 120.8 / 119.9 / 119.8 fF with the capacitor high (ss_hot_high, ff_hot_high, ff_cold_high) and 97.4 / 98.2 fF with it low (ff_hot_lowvdd, ss_hot_low). The spread follows the kit's capacitor corner, which the trim code takes out.

## Comparator
comp_start on the extracted comparator (`signoff sim signoff/bort_cross_drawn.toml comp_start --corner C`): ready in 9.91 ns at tt, 12.66 ns at ss_hot_high and ss_hot_low, 9.69 ns at ff_hot_high and ff_hot_lowvdd, 8.92 ns at ff_cold_high; the output glitch at turn-on stays under 14.3 mV. The ss crossings miss the 10 ns of comp_ready, as ss_cold does (14.17 ns); cross_comp_ready keeps them and stands on the pending list.

On the third drawing (doc/notes/comp-layout.md), the CI run of commit 14057be reads 9.49 ns at tt, 12.08 ns at ss_hot_high and ss_hot_low, 9.38 ns at ff_hot_high and ff_hot_lowvdd and 8.65 ns at ff_cold_high; the ss crossings still miss, with ss_cold at 13.04 ns.

## Control and driver
ctl_timing and drv_hold on the schematic (`signoff sim signoff/bort_cross.toml ctl_timing --corner C`, likewise drv_hold):

| crossing | trigger to out | ready after q falls | en to ready | out during a vin ramp, vdd at 0 | vdd at release on a 1 us fall |
|---|---|---|---|---|---|
| ss_hot_low | 1.55 ns | 9.04 ns | 2.76 us | 19.4 mV | 1.388 V |
| ff_hot_lowvdd | 1.20 ns | 6.24 ns | 2.43 us | 16.1 mV | 1.440 V |
| ff_cold_high | 2.24 ns | 3.51 ns | 1.46 us | 19.5 mV | 1.384 V |

No trigger was taken early at any crossing. The en-to-ready time at ff_cold_high, 1.46 us, is the shortest of all corners and still longer than the generator's settling there (0.81 us).

## A pulse soon after another
retrig_trim fires a lone pulse at the crossing's own trim code, solved at vin 2.4 V, and then a second trigger 8 to 28 ns after out falls (`signoff/bort_cross_drawn.toml`, rows cross_ton_retrig and cross_retrig_short). In the CI run of commit a23308b the worst second pulse over the six gaps, against 55.5 ns·V, was:

| crossing | code | vin 1.7 V | vin 2.4 V |
|---|---|---|---|
| ss_hot_high | 1 | −1.61 % | −1.50 % |
| ss_hot_low | 14 | +1.46 % | −0.05 % |
| tt_hot_lowvdd | 6 | +0.76 % | −0.42 % |

Every second pulse came within 50 mV of vin. At vin 2.4 V the trigger 8 ns after the end was dropped at both ss crossings, as it is at ss_cold, because it came before ready. Before the comparator's boost node was grounded while off, these crossings gave pulses of 3.4 to 4.8 ns for gaps of 8 to 20 ns (doc/notes/comp-retrigger-hot.md). The same run gave tt_hot_lowvdd a generator settling of 0.62 / 0.87 us at vin 1.7 / 3.6 V and a comparator decision 7.68 ns after its bias (cross_gen_settle, cross_comp_ready).
