# Ramp kick at comparator turn-on

## Failure
The ton bench at tt gave ramp_dev_mv of 18.0 to 18.5 mV at vin 1.7, 2.4 and 3.6 V, against the project's own limit of 5 mV, 1 ns after the ramp is released. The retrig bench at tt, vin 3.6 V, then gave a second pulse 2.2% longer than a lone one when its trigger came 10 ns after the first pulse ended (retrig_bad = 1 against 0).

## Cause
Turning the comparator on couples charge through its input pair onto the ramp. The reset switch absorbs only the part that arrives before the ramp is released, about 0.6 ns after comp_en rises. A debug run of two pulses 10 ns apart showed the ramp 5 ns after release at 141.7 mV for the first pulse and 130.9 mV for the second, while the generator's g and cascode bias were unchanged to 0.5 mV. The kick therefore depends on how long the comparator was off, and a fixed kick shortens Ton by a fixed fraction that the trim removes, but a kick that varies from pulse to pulse does not.

## Mechanism
Probes of the tail, the tail source's top node, ibias, d1 and the ramp in the ton bench (tt, vin 3.6 V) showed the tail rising from its off level (0 V after a long off time, 0.14 V after 60 ns) to about 0.8 V over 3 ns. ibias stepped up by 60 mV when the tail switch closed and took more than 10 ns to recover, so the tail current started at a fraction of 32 uA. The well of the pair was tied to the tail, so the gate of XM1 saw the whole swing through its gate-to-well capacitance, and an ammeter in the comparator input measured about 10 fC leaving it within 3 ns of release. Because the tail's off level drifts with the off time, the kick did too.

## Fix
The pair's well is tied to vdd. The gate-to-well capacitance then goes to a fixed node, and only the channel charge and the overlap to d1 remain, about 2 fC in all, spread over the first 3 ns. The input charge fell to 1.8 fC at tt and 3.3 fC at ff_hot. The body effect raises the balanced tail from about 1.07 to 1.14 V at ss_cold (vdd 1.62 V) and from 0.74 to 0.87 V at ff_hot, where it also takes the pair out of triode. That raised the preamplifier gain at ff_hot enough to return the second stage's pmos halves to 0.42/0.35 and its pmos tail to 0.84/0.35 without a false trip in comp_start, which brings comp_delay within its budget.

| figure | corner | before | now |
|---|---|---|---|
| ramp_dev_mv, vin 1.7 / 3.6 V | tt | 16.7 / 19.8 | −1.3 / 0.5 |
| ramp_dev_mv, vin 1.7 / 3.6 V | ss_cold | 18.5 / 19.9 | −0.1 / 0.4 |
| ramp_dev_mv, vin 1.7 / 3.6 V | ff_hot | 25.7 / 28.3 | −1.1 / 1.8 |
| retrig_width_err_pct, vin 3.6 V | tt | 3.8 | 0.30 |
| ton_err_pct, vin 1.7 / 3.6 V | tt | −3.1 / 3.1 | 8.6 / 14.2 |
| kick_mv (comp_start) | tt | 17.7 | 6.7 |
| delay_fast_ns | tt / ss_cold | 1.63 / 2.72 | 1.34 / 2.38 |
| cin_ff | ff_hot | 23.3 | 13.8 |
| offset sigma, 30 samples | tt | 6.75 mV | 6.97 mV |

Ton is about 11% longer at tt, because the kick had been advancing every pulse by about that much. The spread between vin 1.7 and 3.6 V fell from 6.2 to 5.5 points, so the resistor and the ramp were retuned (see ramp-trim-lsb.md).

## Fixes that failed
- A 200 fF or 1 pF capacitor from ibias to vdd made ramp_dev_mv worse (36 mV at tt with the well on the tail, 20 to 23 mV at ff_hot with the well on vdd). The ibias step had been slowing the tail's rise and spreading the coupled charge over several nanoseconds, and a stiff ibias put all of it into the first nanosecond after release.
- The tail source on vdd with the switch in its drain gave 23 mV at tt and 38 mV at ff_hot. The source's drain rested at vdd, so closing the switch threw the tail and d1 to their working levels at once and dipped ibias by 27 mV.
- Pair devices of equal area but narrower (12/0.47, 10/0.56) did not reduce the kick, so the overlap to d1 is not its main path.

## Bench note
With the well on vdd and the 0.84/0.7 pmos halves, every second-trigger run of the retrig bench at tt stopped with a timestep-too-small error exactly at its stop time, although the written waveforms were complete and gave retrig_bad = 0. The final sizing runs cleanly at every corner.
