# Request of the behavioural PFM loop

## Failure
The first loop in `benches/pfm.sp` drove the view's request straight from the hysteretic trigger on vout, gated only by the coil current. `make pfm` then gave peaks as low as 3.01 mA at tt, vin 1.7 V (mean 6.59 mA over 38 pulses), 4.61 mA at vin 3.6 V and 3.91 mA at ff_hot, vin 2.4 V. An earlier version also started from an operating point with the high-side switch closed (0.72 A through the coil at 0 s), because the trigger was armed at once.

## Cause
The trigger clears as soon as vout passes the upper threshold, which can happen part way through the last pulse of a burst. The request then falls, the view resets its ramp and the pulse ends early. At the operating point the request was high, so the view's output, and with it the switch, solved to on.

## Fix
The request stays high while a pulse runs (out above vin/2), whatever the trigger does, and is held low for the first 50 ns. With the parameters of the last `make sweep`, the loop gives 34 pulses from 7.07 to 7.12 mA at tt, vin 1.7 V, and no run spreads by more than 1.1 % between its least and greatest peak (doc/results/pfm.csv).
