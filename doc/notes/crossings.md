# Blocks at the crossings of the corners

The shortest bench of each block was run once at the crossings that the specification's ranges allow, beyond the three corners of the sign-off. ss at −20 C is the ss_cold corner itself. The crossings are corners of `signoff/bort_cross.toml` (schematic) and `signoff/bort_cross_drawn.toml` (the drawn core extracted):

| crossing | process | vdd | temperature | resistor and capacitor | vin of the corner |
|---|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.62 V | 85 C | low | 3.6 V |
| ss_hot_low | ss | 1.62 V | 85 C | low | 3.6 V |
| ff_cold_high | ff | 1.98 V | −20 C | high | 1.7 V |
| ss_hot_high | ss | 1.62 V | 85 C | high | 1.7 V |
| ff_hot_high | ff | 1.62 V | 85 C | high | 1.7 V |

The last two were added after a review of the changed design found the generator's start-up slow there.

## Generator
gen_op on the schematic (`signoff sim signoff/bort_cross.toml gen_op --corner C --at vin=1.7,3.6`), every main corner and crossing: the least saturation margin is 68.7 mV (ff_hot, vin 3.6 V; limit 50), the OTA output at least 192.5 mV under its top (ss_hot_low, vin 3.6 V; limit 150) and 442 mV above its floor, and the mirror ratio within 0.9998 to 1.0045. Before the sink and twin were widened, ss_hot_low gave 34.6 mV and 130 mV. These rows are kept in `signoff/bort_cross.toml`.

startup on the extracted generator (`signoff sim signoff/bort_cross_drawn.toml startup --corner C`), settling to 1 % after en, vin 1.7 / 3.6 V:

| corner | settle |
|---|---|
| tt | 0.866 / 0.670 us |
| ss_hot_high | 1.066 / 0.924 us |
| ff_hot_high | 1.071 / 0.876 us |
| ss_hot_low | 0.890 / 0.782 us |
| ff_hot_lowvdd | 0.887 / 0.689 us |
| ff_cold_high | 0.810 / 0.733 us |

The two hot crossings with high passives miss the 1 us of gen_settle at vin 1.7 V, where the current is lowest (0.54 to 0.57 uA). The row cross_gen_settle keeps them and stands on the pending list. The hold-off of at least 1.8 us keeps triggers out until the generator has settled.

## Ramp
ramp_cap on the extracted ramp alone at code 8 (`signoff sim signoff/bort_cross_drawn.toml ramp_cap --corner C`): 108.4 fF at tt, 120.8 / 119.9 / 119.8 fF with the capacitor high (ss_hot_high, ff_hot_high, ff_cold_high) and 97.4 / 98.2 fF with it low (ff_hot_lowvdd, ss_hot_low). The spread follows the kit's capacitor corner, which the trim code takes out.

## Comparator
comp_start on the extracted comparator (`signoff sim signoff/bort_cross_drawn.toml comp_start --corner C`): ready in 9.91 ns at tt, 12.66 ns at ss_hot_high and ss_hot_low, 9.69 ns at ff_hot_high and ff_hot_lowvdd, 8.92 ns at ff_cold_high; the output glitch at turn-on stays under 14.3 mV. The ss crossings miss the 10 ns of comp_ready, as ss_cold does (14.17 ns); cross_comp_ready keeps them and stands on the pending list.

## Control and driver
ctl_timing and drv_hold on the schematic (`signoff sim signoff/bort_cross.toml ctl_timing --corner C`, likewise drv_hold):

| crossing | trigger to out | ready after q falls | en to ready | out during a vin ramp, vdd at 0 | vdd at release on a 1 us fall |
|---|---|---|---|---|---|
| ss_hot_low | 1.55 ns | 9.04 ns | 2.76 us | 19.4 mV | 1.388 V |
| ff_hot_lowvdd | 1.20 ns | 6.24 ns | 2.43 us | 16.1 mV | 1.440 V |
| ff_cold_high | 2.24 ns | 3.51 ns | 1.46 us | 19.5 mV | 1.384 V |

No trigger was taken early at any crossing. The en-to-ready time at ff_cold_high, 1.46 us, is the shortest of all corners and still longer than the generator's settling there (0.81 us).
