# Ramp current reading in the startup bench

The first startup run at tt with vin 3.6 V found no settling time. The current read through the 0 V source at the ramp crept from 2.45 uA to 2.61 uA over 3 us after enable, while the ramp node, the reset switch current and the mirror output stayed constant at 2.91 uA.

The reset switch holds the ramp through about 4 kOhm on 130 fF, a time constant near the time step, and the trapezoidal method rings in that branch current from step to step. The startup and gen_op decks now set `method=gear`, which reads 2.914 uA and a settling time of 0.25 us in that case.
