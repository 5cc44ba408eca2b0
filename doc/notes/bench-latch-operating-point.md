# Latch state at the operating point

## Failure
The delay bench at ss_cold, vin 3.6 V, found no rising edge on out. The operating point had settled with the latch set, so out started high and fell when the first ramp tripped the comparator.

## Cause
The shared fixture gave the latch only a nodeset on q and qb. A nodeset is a starting guess, and at that corner the solver still reached the other stable state of the latch and the level shifter.

## Fix
The fixture now sets q and qb with an initial condition, which holds them during the operating point and releases them for the transient. The same fixture serves ton, trim, delay, power, pulses, retrig, enable and the trim search.
