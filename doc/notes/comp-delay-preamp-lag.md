# Comparator delay on the fast ramp

## Failure
With the first sizing (16 uA tail, cross-coupled loads at 0.6 of the diodes, 2/0.35 nmos halves and 0.42/1 pmos halves in the second stage), comp_delay gave delay_fast_ns of 2.47 at tt against 1.5, and a later variant 2.75 ns at ss_cold against 2.5.

## Cause
At the start of the ramp the whole tail flows in one side, and the cross-coupled device pulled the other load to ground. That load then recovered through a diode with almost no current, so the preamplifier outputs crossed 1.3 ns after the inputs did. At ss_cold the second stage was starved instead, because its current is set by the weak pmos half and vdd less two thresholds.

## Fix
A 1 uA bleed from the bias mirror keeps each load near threshold, the cross-coupled share was cut to a quarter, the tail was raised to 32 uA, and the second stage was widened (4/0.35 nmos, 0.42/0.35 pmos). delay_fast_ns is now 1.18 ns at tt, 2.21 ns at ss_cold and 1.15 ns at ff_hot, with icomp_on_ua at most 51.4.
