# Pulse count at the slow corner

## Failure
The first pulses bench, a deck at trim code 8, counted every pulse at ss_cold as wrong: width_err_pct was +33 % at vin 1.7 V and +44 % at 3.6 V against the 30 % that a correct pulse may differ from the invariant, so pulse_count read -2 and -4 where function_corners needs 4.

## Cause
At ss_cold the resistor and the MIM both run high, so an untrimmed pulse is that much longer. The circuit fired one pulse for each trigger, and the widths were what the trim is there to correct.

## Fix
The pulses bench became a command (scripts/pulses_trim.tcl) that first solves the corner's trim code at 2.4 V with the same search as ton_trim, then sends the four triggers at that code. The 30 % tolerance and the 10 ns latency were kept. It then gave pulse_count 4 at every corner, with widths within -10.2 to +5.7 % of the invariant.
