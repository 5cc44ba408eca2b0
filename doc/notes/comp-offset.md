# Comparator offset under mismatch

## Failure
A 20-sample fixed-seed mismatch run of the comparator's dc sweep (work/comp/dc.sp, bench offset in work/comp/comp.toml) at tt gave an input offset sigma of 18.2 mV, against the 8 mV that the Ton budget carries. The systematic offset at the three corners lies between -6.3 and -0.2 mV.

## Cause
The preamplifier's gain is below 1 with 32 uA in a 4/0.5 pair and 1.68/0.35 diode loads, so the mismatch of the loads, of the small cross-coupled devices (0.42/0.35) and of the second stage's nmos halves reaches the input almost undivided. The share of each device was not separated.

## Status
Not fixed. A higher preamplifier gain (longer, narrower loads) raises the loads' voltage, which must stay below the ramp level plus one pmos threshold at ff_hot, and it slows the preamplifier against the 2.5 ns budget at ss_cold. Larger load and cross-coupled devices are the first step to try.
