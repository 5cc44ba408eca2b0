# Comparator false trip at start-up

## Failure
comp_start at tt and ss_cold, with inp held 20 mV below inn, drove out to 1.83 V and 1.67 V about 3 ns after en rose, although the decision was low. ff_hot did not trip.

## Cause
While en was low, the self-biased stage's bias node and its output o both floated up to vdd. When the preamplifier's loads rose, the nmos tail was fully on and both nodes were pulled down together. The bias node carries the gates of both tails, so o fell faster, crossed the output inverter's threshold and recovered only after the pmos half had turned on.

## Fix
bias is now held at ground and o at vdd while en is low, so the two nodes approach their operating point from opposite sides and o never dips. A first version with a shared supply switch above the pmos tail left a static path from the o clamp through both pmos halves into the bias clamp (o sat at 1.43 V before en at ss_cold). The switch was therefore split into one per branch, which breaks that path. comp_start now gives glitch_mv below 20 mV at every corner (en edge coupling), with o staying above 1.1 V.
