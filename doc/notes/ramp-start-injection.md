# Charge on the ramp at release

## Failure
With the floating-bottom cells, each middle node m had a reset to ground switched by rst. The ton bench at tt on the extracted bort_ramp gave ramp_dev_mv = -12.3, -11.6 and -10.7 at vin 1.7, 2.4 and 3.6 V against the project's ±5 mV (`signoff sim signoff/bort.toml ton --corner tt`). The ramp fell by 4 mV in the first nanosecond after release and then rose.

## Cause
As rst falls, the fifteen resets put their channel charge and their gate overlap charge on m. In every cell m floats after release, because the bit's switch now sits at n, and about half of that charge reaches the ramp through the upper unit. The first array lost less, since there the switch held m of every bit that was on. The comparator's turn-on kick, of the opposite sign, had hidden most of it from the start row.

## Fix
m is kept at ground by an nfet whose gate is tied to vss. Its leakage sets the level of m, and no edge reaches it. The same bench then gave -1.6, -0.8 and +0.1 mV. Ton at code 8 fell by about 3 %, and the trim step rose from 3.63 to 3.78 % (trim bench at tt, kick present), because the ramp no longer starts below ground. The base capacitor and lseg were retuned for it.

## An attempt not kept
A reset switch 1.5 um long instead of 0.35 um raises Ron·C, which advances the crossing by a fixed time and flattened Ton over vin (code 8 at tt: -3.18, -3.08 and -2.46 % at 1.7, 2.4 and 3.6 V, against -4.49 to +1.38 % before, local runs on the extracted cell). Its larger channel charge also lands on the ramp: with it, and with the switched resets on m, the ton bench gave ramp_dev_mv of -18.9 mV at tt against -12.3 mV with the 0.35 um switch. It was put back to 0.35 um.
