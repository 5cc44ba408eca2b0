# Ramp kick at comparator turn-on

## Failure
The ton bench at tt gave ramp_dev_mv of 18.0 to 18.5 mV at vin 1.7, 2.4 and 3.6 V, against the project's own limit of 5 mV, 1 ns after the ramp is released. The retrig bench at tt, vin 3.6 V, then gave a second pulse 2.2% longer than a lone one when its trigger came 10 ns after the first pulse ended (retrig_bad = 1 against 0).

## Cause
Turning the comparator on couples charge through its input pair onto the ramp. The reset switch absorbs only the part that arrives before the ramp is released, about 0.6 ns after comp_en rises. A debug run of two pulses 10 ns apart showed the ramp 5 ns after release at 141.7 mV for the first pulse and 130.9 mV for the second, while the generator's g and cascode bias were unchanged to 0.5 mV. The kick therefore depends on how long the comparator was off, and a fixed kick shortens Ton by a fixed fraction that the trim removes, but a kick that varies from pulse to pulse does not.

## Status
Open. See the pending list for the figures.
