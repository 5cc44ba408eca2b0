# Integration method of the power bench

## Failure
With the trapezoidal method, i(vdd) at tt, vin 3.6 V alternated between about +67 and -17 uA from one time step to the next while trig was high. The average over a window then depends on how many steps of each sign it holds.

## Runs
`signoff sim signoff/bort.toml power --corner tt`, schematic, three integration settings:

| method | iidle_ua | iavg_ua | i_load (uA) |
|---|---|---|---|
| trapezoidal, default step | 13.559 | 26.712 | 7.405 |
| gear, default step | 13.559 | 26.813 | 7.288 |
| gear, step at most 20 ps | 13.559 | 26.806 | 7.290 |

The idle current does not move. The average moves by 0.1 uA (0.4 %), most of it in the load charge, which the bench takes from the positive half of i(vload) and which the ringing inflates.

## Fix
The power bench runs with `method=gear`, whose figures do not move when the step is cut to 20 ps.
