# Comparator false trip at start-up

## Failure
comp_start at tt and ss_cold, with inp held 20 mV below inn, drove out to 1.83 V and 1.67 V about 3 ns after en rose, although the decision was low. ff_hot did not trip.

## Cause
While en was low, the self-biased stage's bias node and its output o both floated up to vdd. When the preamplifier's loads rose, the nmos tail was fully on and both nodes were pulled down together. The bias node carries the gates of both tails, so o fell faster, crossed the output inverter's threshold and recovered only after the pmos half had turned on.

## Fix
bias is now held at ground and o at vdd while en is low, so the two nodes approach their operating point from opposite sides and o never dips. A first version with a shared supply switch above the pmos tail left a static path from the o clamp through both pmos halves into the bias clamp (o sat at 1.43 V before en at ss_cold). The switch was therefore split into one per branch, which breaks that path. comp_start now gives glitch_mv below 20 mV at every corner (en edge coupling), with o staying above 1.1 V.

## Systematic offset at ff_hot
With the larger pair and loads of the offset fix and the first cut's 0.42/0.35 pmos halves, comp_start at ff_hot drove outb to 1.98 V although inp was 20 mV below inn, and comp_delay gave delay_slow_ns of −2.8 ns there. The self-biased stage holds o at the level of bias when its inputs are equal, and the output inverter switches near vdd/2, so the stage needs a differential input of (vdd/2 − bias)/A2 to reach it. With short pmos halves A2 was too low at 85 C, and a preamplifier gain near 1 passed that systematic offset (about −12 mV) to the input. The pmos halves are now 0.84/0.7, which brings glitch_mv back to 18.9 mV and delay_slow_ns at ff_hot to −0.7 ns.

With the pair's well moved from the tail to vdd (see the note on the ramp kick), the body effect keeps the pair out of triode at ff_hot and the preamplifier gain there is high enough for the 0.42/0.35 pmos halves. comp_start at ff_hot then gives glitch_mv of 18.9 mV with o staying above 1.11 V, and comp_delay gives delay_slow_ns of −0.5 ns.
