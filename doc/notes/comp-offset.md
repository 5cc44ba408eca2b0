# Comparator offset under mismatch

## Failure
The 30-sample fixed-seed mismatch run of the comparator's dc sweep (bench offset, deck work/comp2/offset.sp) at tt gave an input offset sigma of 22.4 mV for the first cut, against the 8 mV that the Ton budget carries. The earlier 20-sample run gave 18.2 mV. One sample lay outside the old ±50 mV sweep, so the sweep now spans 0.35 to 0.65 V.

## Cause
The kit's only mismatch term is a threshold shift of sigma A/sqrt(W·L), with A = 10.89 mV·um for pfet_01v8_lvt and 5.456 mV·um for nfet_01v8_lvt. The 4/0.5 pair alone gives 10.9 mV. The preamplifier gain was 0.8 (pair gm 79 uS against 123 uS of diode and 30 uS of cross-coupled device at tt), so the loads (15.7 mV), the 0.42/0.35 cross-coupled devices (7.6 mV) and the second stage's 4/0.35 nmos halves reached the input undivided. Runs with one group of devices scaled up tenfold in both W and L separated the shares. The 0.5/0.5 bleed mirrors add about 2 mV, and the second stage's pmos halves very little.

## Fix
| device | first cut | now |
|---|---|---|
| pair XM1, XM2 | 4/0.5 | 16/0.35 |
| loads XMl1, XMl2 | 1.68/0.35 | 2.4/1.2 |
| cross-coupled XMx1, XMx2 | 0.42/0.35 | removed |
| second stage nmos halves XMn4, XMn5 | 4/0.35 | 6/0.5 |
| second stage pmos halves XMp4, XMp5 | 0.42/0.35 | 0.84/0.7 |
| second stage pmos tail XMp3 | 0.84/0.35 | 1.26/0.35 |

The offset sigma is now 6.75 mV at tt. The pair runs in weak inversion (gm/Id about 13) to keep the gate capacitance down. The loads cannot be pushed far into strong inversion, because at ff_hot the lvt pair's threshold is near 0.12 V and the tail sits only about 0.2 V above the input. A cross-coupled share raised the gain but pulled the idle load to ground at the start of the ramp, which cost 0.3 to 0.5 ns in comp_delay.

## Status
comp_delay misses its budget with this sizing: delay_fast_ns is 1.63 at tt (limit 1.5) and 2.72 at ss_cold (limit 2.5). A variant with 0.42/0.35 pmos halves and a 0.84/0.35 pmos tail gave 1.34 and 2.42 ns at 7.4 mV, but tripped comp_start at ff_hot (see the start-up note). The gate capacitance at inp rose from 5.9 to 11.8 fF at tt and 23.3 fF at ff_hot, where the pair is close to triode at an input of 0.4 V, and comp_start kick_mv rose from about 14 to 17.7 mV at tt and 21.1 mV at ff_hot.

The pair's well was later moved from the tail to vdd and the second stage's pmos halves returned to 0.42/0.35 with a 0.84/0.35 pmos tail (see the note on the ramp kick). The offset sigma is then 6.97 mV at tt, 7.8 mV at ss_cold and 7.0 mV at ff_hot, and comp_delay gives delay_fast_ns of 1.34 at tt and 2.38 at ss_cold.
