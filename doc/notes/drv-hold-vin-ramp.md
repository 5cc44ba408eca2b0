# Output rises while vin ramps with vdd absent

In the drv_hold bench, vin ramps from 0 to 3.6 V in 1 us while vdd stays at 0. With only the vdd-gated load (two pfet_g5v0d10v5 of l 20) charging the sense node, out followed vin up to 1.66 V at ff_hot, 1.79 V at tt and 1.87 V at ss_cold, for about 150 ns around vin 1.3 to 1.8 V. It fell only when sense reached the hold transistor's threshold. The load passes a few nanoamperes at that vin, too little to charge sense during the ramp, and the shifter powered up with b high.

A pfet_g5v0d10v5 of w 2 l 2 is now placed as a gate capacitor from sense to vin. It couples sense up with vin during the ramp, so the hold transistor pulls b low from the start. The peak of out during the ramp is now 16 mV at ff_hot, 21 mV at tt and 25 mV at ss_cold. With vdd present, the sense pull-down (gate vdd) holds sense at ground, so the capacitor has no effect in normal operation.

The gate capacitor was later removed. The fast pull-up of sense that came with the fix for vdd lost during a pulse (see the note on that case) holds sense up from the start of any vin ramp, because its gate's bias cannot conduct before it does. On the hold bench's 10 us vin ramp, out peaks at 17 mV at tt with the pull-up and at 1.22 V with both it and the capacitor removed.
