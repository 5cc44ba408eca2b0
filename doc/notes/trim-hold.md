# Trim code moved during a pulse

## Failure
With the trim pins wired straight to bort_ramp, a code moved halfway through a pulse changed that pulse. At tt and vin 3.6 V, moving code 8 to 0 shortened it by 9.25 % and moving code 8 to 15 lengthened it by 21.15 %, against the same pulse with no move (`signoff sim signoff/bort.toml trim_hold --corner tt --at vin=3.6`, extracted core, bort_ctl and bort_drv as schematics, run before Xtrim was placed).

## Cause
The array's switches follow the pins at once, so the capacitance on the ramp changes while it charges.

## Fix
bort_trim latches the code while q is high and passes it while q is low. The same bench at every corner, vin 3.6 V, now reads:

| corner | change, 8 to 0 | change, 8 to 15 | next pulse, code 0 | next pulse, code 15 |
|---|---|---|---|---|
| tt | -0.0002 % | -0.0128 % | -24.73 % | +21.71 % |
| ss_cold | +0.0005 % | -0.0038 % | -28.30 % | +24.79 % |
| ff_hot | -0.0001 % | -0.0165 % | -20.53 % | +17.98 % |

(`signoff sim signoff/bort.toml trim_hold --corner tt,ss_cold,ff_hot`, extracted core, routed bort_trim, bort_ctl and bort_drv as schematics.) case_trim_hold bounds the first two columns to ±0.5 %, a seventh of a code step, and case_trim_next needs at least 10 % in the other two, so a pulse that kept the old code fails.
