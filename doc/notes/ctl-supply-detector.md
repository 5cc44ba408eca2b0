# Power-up with en tied to vdd

## Failure
With vin steady, vdd ramped from 0 over 10 us and en tied to vdd through 1 kOhm, out rose with no trigger as vdd passed about 1 V and stayed high for 3.55 us at tt (vin 2.4 V), 4.10 us at ss_cold (vin 1.7 V) and 1.24 us at ff_hot (vin 3.6 V). The latch woke in a random state, and the generator and ramp were not working yet to end the pulse.

## Fix
bort_ctl holds run low until vdd is within its range. Three equal pfet_01v8_lvt diodes, each in its own well, divide vdd by three, and a small comparator sets vok once the lower tap passes vref (vdd near 1.45 V). vok low clears the run latch, so the latch is held reset, the generator is off and ready is low. Once vok rises, the full 2 us hold-off runs before the first trigger is taken.

## Attempts
1. The divider and comparator alone. At ss_cold the comparator's output floated up with vdd below 1 V, because its pair passes picoamperes there and the gate coupling of the following inverter won, so vok rose at vdd 0.83 V. A 20 fF MIM from the output to ground now keeps it low until the pair can decide.
2. With vdd falling, the diodes turn off and the taps kept their voltage, so vok never fell. Equal MIM capacitors across the three diodes now divide a fast change by three as well.
3. With a 0.1 uA tail the comparator took about 300 ns to swing, and vok fell only at vdd 1.0 V on a 1 us fall of vdd. A 0.5 uA tail and a first inverter with its threshold above mid-rail now release the pulse at 1.25 V (ss_cold) to 1.42 V (ff_hot) on that fall (bench drv_hold). The detector adds 1.7 uA to the idle current at tt (15.3 uA against 13.6 uA).

## Runs
`signoff sim signoff/bort.toml powerup --corner C`, the corner's vin, with the detector as reviewed below (schematic bort_ctl and bort_drv, extracted bort_gen):

| corner | vdd at vok | pulses | enable_bad | longest against settled | highest x |
|---|---|---|---|---|---|
| tt | 1.44 V | 7 | 0 | 0 % | 1.39 V |
| ss_cold | 1.43 V | 5 | 0 | 0 % | 1.25 V |
| ff_hot | 1.50 V | 8 | 0 | +0.09 % | 1.77 V |

## Review of the detector
A review of the change ran 30 mismatch samples of the first detector at tt and found vok rising at 1.491 V with a sigma of 36.7 mV (1.401 to 1.547 V), 3.5 sigma under the 1.62 V minimum. It also found each diode's well tied to its drain, which forward-biases every source-to-well junction by vdd/3, and in silicon makes each of them the emitter of a vertical pnp. The wells are now on the diodes' sources, the pair is 4/1 um and the mirror loads 1/4 um, and the tap capacitors 100 fF. Bench vok (`signoff sim signoff/bort.toml vok --corner C`, vdd ramped over 20 us, schematic) gives 1.453 V at tt, 1.411 V at ss_cold and 1.502 V at ff_hot, and 30 mismatch samples at tt give 1.377 to 1.492 V with a sigma of 27.4 mV. Rows case_vok and case_vok_mismatch hold it between 1.3 and 1.58 V.

The detector compares vdd/3 with vref, so vref must be at its level before vdd reaches about 1 V. With vref ramping together with vdd, the review saw vok rise at vdd 0.90 V at tt and pulses of up to 83 times the settled width at ff_hot. This is stated as a rule of the vref pin and is not mended.

## Speed with vdd sagged below its range
At ss_cold the detector decided slowly once vdd had sagged below its range. With vdd at 0.8 V, vok fell about 1.9 us after the sag, and 676 / 340 ns after it at 0.9 / 1.0 V. A fast sag path now grounds vo and vok when vdd falls faster and deeper than an lvt threshold, the capacitor on vo has its lower plate on vok, and the vok inverters have an lvt pmos (W 0.42, L 4) first and an lvt nmos second. The attempts and the figures are in the note on vdd lost during a pulse, section Repair at ss_cold. The detector now lets the one-shot run at 1.463 V at tt, 1.419 V at ss_cold and 1.508 V at ff_hot, and 30 mismatch samples at tt give 1.389 to 1.502 V with a sigma of 27.1 mV.
